"""Results of a corner kept as they arrive"""

import json
import os
from pathlib import Path


class Journal:
    """One line per finished job, so that a killed run resumes where it stopped.

    The file name carries the corner's input hash, so a changed input starts afresh. A last line
    cut off by a kill is dropped.
    """

    def __init__(self, folder, digest):
        self.path = Path(folder) / f"journal-{digest[:16]}.jsonl"
        self.entries = {}
        # a line cut off by a kill gets its newline, so the next entry starts a line of its own
        self.cut = False
        if self.path.exists():
            text = self.path.read_text()
            self.cut = bool(text) and not text.endswith("\n")
            for line in text.splitlines():
                try:
                    entry = json.loads(line)
                except json.JSONDecodeError:
                    continue
                self.entries[entry["key"]] = entry
        self.resumed = len(self.entries)

    def get(self, key):
        return self.entries.get(key)

    def put(self, key, cell, value, runs, seconds, split=None):
        entry = {"key": key, "cell": cell, "value": value, "runs": runs, "seconds": seconds, "split": split or {}}
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with open(self.path, "a") as stream:
            stream.write(("\n" if self.cut else "") + json.dumps(entry) + "\n")
            self.cut = False
            stream.flush()
            os.fsync(stream.fileno())
        self.entries[key] = entry

    def remove(self):
        self.path.unlink(missing_ok=True)
