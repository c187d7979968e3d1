class ModelError(ValueError):
    """A record, fit or parameter set that the model extraction refuses."""
