# Runs (a test input made by hand: tests/test_docs.py)

## Index

- **Cost of CI, third cut (2026-12-19)**: cost
- **The final threshold pass at ff**: ff
- **Two lines**: two

## Cost of CI, third cut (2026-12-19)
text

## The final threshold pass at ff
text

## Two lines
text
