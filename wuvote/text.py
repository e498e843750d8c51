from pathlib import Path


def read_text(path, what, error):
    """The UTF-8 text of a file, raising error for a missing, unreadable or binary file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise error(f"{what} {path} does not exist") from None
    except OSError as failure:
        raise error(f"{what} {path} cannot be read: {failure.strerror}") from None
    if b"\0" in data:
        raise error(f"{what} {path} is garbled: it contains NUL bytes")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as failure:
        line = data[:failure.start].count(b"\n") + 1
        raise error(f"{what} {path} is garbled: not UTF-8 text at line {line} (byte {failure.start})") from None
