"""Cell generation and characterisation for the nabix thick-oxide library on IHP SG13G2."""

__version__ = "0.1.0"


class NabixError(Exception):
    """An error that ends a command with a message and a non-zero exit."""

    exit_code = 1


class Unsettled(NabixError):
    """A cell whose output does not settle at a corner: it is left out of that corner's Liberty."""


class UsageError(NabixError):
    """An unknown name, corner, kit or option."""

    exit_code = 2


def text_of(path):
    """The text of a source file, or an error that names the file."""
    try:
        return path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise NabixError(f"{path}: not found") from None
    except UnicodeDecodeError as err:
        line = err.object[:err.start].count(b"\n") + 1
        raise NabixError(f"{path}:{line}: byte 0x{err.object[err.start]:02x} is not UTF-8") from None
    except OSError as err:
        raise NabixError(f"{path}: cannot read ({err.strerror})") from None
