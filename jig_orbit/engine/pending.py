from pathlib import Path


def keys(path, error):
    """The row keys of a pending list: the first word of every row that is neither blank nor a # comment.
    A list that cannot be read raises `error` naming the path."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as found:
        raise error(f"{path}: {found.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not text") from None
    listed = set()
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            listed.add(words[0])
    return listed


def problems(missed, scope, listed, path):
    """Lines for every miss of a run that the list does not name, then for every listed key in the run's own scope that no
    longer misses. Listed keys outside the scope belong to other runs and are left alone."""
    missed, listed = set(missed), set(listed)
    lines = [f"{key} misses and is not in {path}" for key in sorted(missed - listed)]
    lines += [f"{key} stands in {path}, but no longer misses; remove the row" for key in sorted((listed & set(scope)) - missed)]
    return lines
