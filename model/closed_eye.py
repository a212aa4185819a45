"""ClosedEye, the error of an eye centre that is not there: its own module, so that model.slice
(which raises it and calls model.centre) and model.centre (which raises it) both import it and
neither imports the other. model.slice.ClosedEye is this class."""


class ClosedEye(ValueError):
    """No PI code opens every sub-eye of the lane: there is no eye centre."""
