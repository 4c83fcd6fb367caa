# Listed misses of the project's own tests

from pathlib import Path

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def listed_misses(prefix, path=PENDING):
    """Rows of signoff/pending whose key starts with prefix, by key; a row without a reason is an error."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith(prefix):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}:{number}: row {key} has no reason")
        rows[key] = reason.strip()
    return rows


def assert_listed(key, missed, path=PENDING):
    """A case misses its bound exactly when its key is a row of signoff/pending."""
    listed = key in listed_misses(key.split(":")[0] + ":", path)
    if listed:
        print(f"{key} is a listed miss in signoff/pending")
    assert missed == listed, f"{key} {'misses its bound' if missed else 'is within its bound'} but is " \
                             f"{'not ' if not listed else ''}a row of signoff/pending"
