import traceback
import types

from . import NabixError, text_of


def script_error(err, path):
    """One line for an error raised in a script of ours: its file, its line and the exception."""
    if isinstance(err, SyntaxError) and err.filename == str(path):
        return f"{path}:{err.lineno}: syntax error: {err.msg}"
    frames = [f for f in traceback.extract_tb(err.__traceback__) if f.filename == str(path)]
    where = f"{path}:{frames[-1].lineno}" if frames else str(path)
    return f"{where}: {type(err).__name__}: {err}"


def load_module(path, name):
    """A cell script or the technology file, run without writing a bytecode cache beside it."""
    module = types.ModuleType(name)
    module.__file__ = str(path)
    try:
        exec(compile(text_of(path), str(path), "exec"), module.__dict__)
    except NabixError:
        raise
    except Exception as err:
        raise NabixError(script_error(err, path)) from None
    return module


def call_script(path, function, *args):
    try:
        return function(*args)
    except NabixError:
        raise
    except Exception as err:
        raise NabixError(script_error(err, path)) from None
