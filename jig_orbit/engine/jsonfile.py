import contextlib
import json
import math
from pathlib import Path


class NotFinite(ValueError):
    pass


def _float(text):
    value = float(text)
    if not math.isfinite(value):
        raise NotFinite(f"{text} is not a finite number")
    return value


def _constant(text):
    raise NotFinite(f"{text} is not a finite number")


def loads(text):
    """JSON text as data. Python's json takes NaN, Infinity and numbers past the range of a float; here they raise NotFinite."""
    return json.loads(text, parse_float=_float, parse_constant=_constant)


def read(path, error, garbled="not JSON"):
    """The JSON data of `path`; a missing, garbled or non-finite file raises `error` naming the path."""
    try:
        return loads(Path(path).read_text())
    except OSError as found:
        raise error(f"{path}: {found.strerror}") from None
    except NotFinite as found:
        raise error(f"{path}: {found}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as found:
        raise error(f"{path}: {garbled} ({found})") from None


def read_object(path, error):
    data = read(path, error)
    if not isinstance(data, dict):
        raise error(f"{path}: not a JSON object")
    return data


def unwritable(path, found):
    """The message for an OSError met in writing `path`, naming a plain file that stands where a folder must."""
    for parent in Path(path).parents:
        if parent.exists():
            if not parent.is_dir():
                return f"{path}: cannot be written, as {parent} is not a folder"
            break
    return f"{path}: cannot be written ({found.strerror or found})"


def write_text(path, text, error=None):
    """Written under a temporary name and renamed, so that no half file is left. With `error`, an OSError raises it."""
    out = Path(path)
    temporary = out.with_name(out.name + ".tmp")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        temporary.replace(out)
    except OSError as found:
        with contextlib.suppress(OSError):
            temporary.unlink(missing_ok=True)
        if error is None:
            raise
        raise error(unwritable(path, found)) from None


def write(path, data, error=None):
    write_text(path, json.dumps(data, indent=1) + "\n", error)
