class ParameterError(ValueError):
    """A generator was given parameters it cannot build. Nothing has been written."""
