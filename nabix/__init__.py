"""Cell generation and characterisation for the nabix thick-oxide library on IHP SG13G2."""

__version__ = "0.1.0"


class NabixError(Exception):
    """An error that ends a command with a message and a non-zero exit."""

    exit_code = 1


class UsageError(NabixError):
    """An unknown name, corner, kit or option."""

    exit_code = 2
