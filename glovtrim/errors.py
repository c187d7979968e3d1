class TrimError(ValueError):
    """A table, ladder table or fit that the trim refuses."""
