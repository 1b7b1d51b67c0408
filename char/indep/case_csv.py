"""A case table of the reviewers: CSV with '#' comment lines, whose header must be the columns
the runner reads."""
import csv


def read(path, columns):
    """The rows as dicts; ValueError when the header is not exactly columns."""
    with open(path) as f:
        lines = [ln for ln in f if ln.strip() and not ln.startswith('#')]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != tuple(columns):
        raise ValueError('%s: columns %s, want %s' % (path, reader.fieldnames, ','.join(columns)))
    return list(reader)
