import json
from pathlib import Path


def read(path, error):
    """The JSON data of `path`; a missing or garbled file raises `error` naming the path."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as found:
        raise error(f"{path}: {found.strerror}") from None
    except json.JSONDecodeError as found:
        raise error(f"{path}: not JSON ({found})") from None


def read_object(path, error):
    data = read(path, error)
    if not isinstance(data, dict):
        raise error(f"{path}: not a JSON object")
    return data


def write(path, data):
    """Written under a temporary name and renamed, so that no half file is left."""
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(out)
