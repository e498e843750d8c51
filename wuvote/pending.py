from .text import read_text

MISS = "library:miss:"


class PendingError(Exception):
    pass


def misses(path, prefixes):
    """Names of the library:miss rows of a pending list that start with one of the prefixes."""
    found = set()
    for line in read_text(path, "pending list", PendingError).splitlines():
        fields = line.split()
        if fields and fields[0].startswith(MISS) and fields[0][len(MISS):].startswith(tuple(prefixes)):
            found.add(fields[0][len(MISS):])
    return found
