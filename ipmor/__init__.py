class IpmorError(Exception):
    """A refused input or a failed stage; the message names the file and the reason."""
