class UvdropError(Exception):
    """A fault in the input or set-up that stops a command with a message."""


class UnresolvedPoint(UvdropError):
    """A simulated point whose measurement did not resolve after every retry."""
