class LibertyError(ValueError):
    """A Liberty file that cannot be read, or a request the library cannot meet."""
