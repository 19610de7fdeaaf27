class AtsynError(Exception):
    """A failure with a message meant for the user; the command line prints it and exits 2."""
