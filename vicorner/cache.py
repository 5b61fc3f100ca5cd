"""SQLite cache of measured figures, keyed by the effective deck."""

import hashlib
import json
import sqlite3
import sys
from pathlib import Path

SCHEMA = "CREATE TABLE IF NOT EXISTS results (key TEXT PRIMARY KEY, ok INTEGER NOT NULL, value TEXT, reason TEXT)"


class CacheError(RuntimeError):
    pass


def deck_key(deck, alters, analysis, file_hashes, spice_version, measure):
    """SHA-256 of everything that decides a run's figures."""
    digest = hashlib.sha256()
    for part in (deck, "\n".join(alters), analysis, spice_version, json.dumps(measure, sort_keys=True)):
        digest.update(part.encode())
        digest.update(b"\0")
    for path, sha in sorted(file_hashes):
        digest.update(f"{path}={sha}\n".encode())
    return digest.hexdigest()


def file_sha(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


class Cache:
    """Results by key. Workers open it read only; the parent alone writes."""

    def __init__(self, path, writable=True, report=None):
        self.path = Path(path)
        self.writable = writable
        self.report = report or (lambda message: print(message, file=sys.stderr))
        self.connection = None
        self.open()

    def open(self):
        if self.writable:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            try:
                self.connection = self.connect()
                self.check()
            except sqlite3.DatabaseError as exc:
                self.report(f"cache {self.path} is unreadable ({exc}); it is rebuilt empty")
                if self.connection is not None:
                    self.connection.close()
                self.path.unlink()
                self.connection = self.connect()
        else:
            if not self.path.is_file():
                self.connection = None
                return
            try:
                self.connection = sqlite3.connect(f"file:{self.path}?mode=ro", uri=True)
                self.check()
            except sqlite3.DatabaseError as exc:
                raise CacheError(f"cache {self.path} is unreadable: {exc}") from exc

    def connect(self):
        connection = sqlite3.connect(self.path)
        connection.execute(SCHEMA)
        connection.commit()
        return connection

    def check(self):
        row = self.connection.execute("PRAGMA quick_check").fetchone()
        if row is None or row[0] != "ok":
            raise sqlite3.DatabaseError(f"quick_check says {row}")
        self.connection.execute("SELECT count(*) FROM results").fetchone()

    def get(self, key):
        """(ok, value, reason) or None. A stored failure comes back as a failure."""
        if self.connection is None:
            return None
        row = self.connection.execute("SELECT ok, value, reason FROM results WHERE key = ?", (key,)).fetchone()
        if row is None:
            return None
        ok, value, reason = row
        return bool(ok), (json.loads(value) if value is not None else None), reason

    def put_many(self, entries):
        if not self.writable:
            raise CacheError("this cache is opened read only")
        self.connection.executemany(
            "INSERT OR REPLACE INTO results (key, ok, value, reason) VALUES (?, ?, ?, ?)",
            [(key, int(ok), json.dumps(value) if value is not None else None, reason)
             for key, ok, value, reason in entries],
        )
        self.connection.commit()

    def put(self, key, ok, value, reason=None):
        self.put_many([(key, ok, value, reason)])

    def __len__(self):
        if self.connection is None:
            return 0
        return self.connection.execute("SELECT count(*) FROM results").fetchone()[0]

    def close(self):
        if self.connection is not None:
            self.connection.close()
            self.connection = None
