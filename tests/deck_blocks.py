class SearchError(Exception):
    pass


def block(text, first, last):
    """Lines of a deck from the line `first` up to, not including, the next line `last`."""
    lines = text.splitlines()
    try:
        start = lines.index(first)
        end = lines.index(last, start + 1)
    except ValueError:
        raise SearchError(f"the deck has no block from {first.strip()!r} to {last.strip()!r}")
    return "\n".join(lines[start:end])
