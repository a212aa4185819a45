"""ebb-quad: the write-data slice of a PAM4 memory interface, its stimulus, measurements and runs."""
