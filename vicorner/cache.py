"""SQLite cache of measured figures, keyed by the effective deck."""

import hashlib
import json
import sqlite3
import sys
from pathlib import Path

SCHEMA = ("CREATE TABLE IF NOT EXISTS results "
          "(key TEXT PRIMARY KEY, ok INTEGER NOT NULL, value TEXT, reason TEXT, digest TEXT NOT NULL)")


class CacheError(RuntimeError):
    pass


class OldSchema(sqlite3.DatabaseError):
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


def row_digest(key, ok, value, reason):
    """SHA-256 of one row as stored, value as its JSON text. A JSON list keeps None apart from ""."""
    return hashlib.sha256(json.dumps([key, ok, value, reason]).encode()).hexdigest()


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
        self.damaged = 0
        self.open()

    def open(self):
        if self.writable:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            try:
                self.connection = self.connect()
                self.check()
            except OldSchema as exc:
                self.report(f"cache {self.path} {exc}; it is rebuilt empty")
                self.rebuild()
            except sqlite3.DatabaseError as exc:
                self.report(f"cache {self.path} is unreadable ({exc}); it is rebuilt empty")
                self.rebuild()
        else:
            if not self.path.is_file():
                self.connection = None
                return
            try:
                self.connection = sqlite3.connect(f"file:{self.path}?mode=ro", uri=True)
                self.check()
            except OldSchema as exc:
                raise CacheError(f"cache {self.path} {exc}; the parent rebuilds it when it opens it") from exc
            except sqlite3.DatabaseError as exc:
                raise CacheError(f"cache {self.path} is unreadable: {exc}") from exc

    def rebuild(self):
        if self.connection is not None:
            self.connection.close()
        self.path.unlink()
        self.connection = self.connect()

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
        columns = {row[1] for row in self.connection.execute("PRAGMA table_info(results)")}
        if "digest" not in columns:
            raise OldSchema("has no row digests (an older schema)")

    def get(self, key):
        """(ok, value, reason) or None. A stored failure comes back as a failure.

        A damaged row is reported and dropped, so the caller simulates it again.
        """
        if self.connection is None:
            return None
        # read text as bytes, so a row that is not UTF-8 is found here and not raised by sqlite3
        row = self.connection.execute(
            "SELECT ok, CAST(value AS BLOB), CAST(reason AS BLOB), CAST(digest AS BLOB) FROM results WHERE key = ?",
            (key,),
        ).fetchone()
        if row is None:
            return None
        try:
            return self.parse(key, *row)
        except ValueError as exc:
            self.drop(key, exc)
            return None

    @staticmethod
    def parse(key, ok, value, reason, digest):
        if not isinstance(ok, int) or ok not in (0, 1):
            raise ValueError(f"ok flag {ok!r}")
        value, reason, digest = (None if part is None else part.decode() for part in (value, reason, digest))
        if digest != row_digest(key, ok, value, reason):
            raise ValueError("digest mismatch")
        return bool(ok), (json.loads(value) if value is not None else None), reason

    def drop(self, key, problem):
        self.damaged += 1
        self.report(f"cache {self.path}: row {key} is damaged ({problem}); it is dropped and simulated again")
        if self.writable:
            self.connection.execute("DELETE FROM results WHERE key = ?", (key,))
            self.connection.commit()

    def put_many(self, entries):
        if not self.writable:
            raise CacheError("this cache is opened read only")
        rows = []
        for key, ok, value, reason in entries:
            text = json.dumps(value) if value is not None else None
            rows.append((key, int(ok), text, reason, row_digest(key, int(ok), text, reason)))
        self.connection.executemany(
            "INSERT OR REPLACE INTO results (key, ok, value, reason, digest) VALUES (?, ?, ?, ?, ?)", rows)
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
