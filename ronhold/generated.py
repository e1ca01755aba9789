"""Tables that the sweep and table scripts write into the documents, between marker lines."""

from pathlib import Path


class MarkerError(ValueError):
    pass


def replace_between(path, begin, end, body):
    """Replace what lies between the begin and end marker lines of path with body."""
    path = Path(path)
    text = path.read_text()
    if begin not in text or end not in text:
        raise MarkerError(f"{path} lacks the markers '{begin}' and '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)
