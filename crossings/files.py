# Whole-file writes and run locks

import fcntl
import os
from contextlib import contextmanager
from pathlib import Path


class LockError(Exception):
    """A run lock that another process holds."""


def write_whole(path, write, mode="w"):
    """Write a file through a temporary file in its folder and a rename.

    A reader sees the old file or the new one, never part of one. A write that
    fails removes its temporary file and leaves the old file as it was.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, mode) as handle:
            write(handle)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def write_text(path, text):
    return write_whole(path, lambda handle: handle.write(text))


@contextmanager
def run_locks(paths, command):
    """Hold an exclusive lock on each path for the life of the block, or stop at once.

    A lock file holds the process id and command of its holder. The kernel
    drops the lock when the holder ends, however it ends, so a killed run
    leaves no lock behind.
    """
    handles = []
    try:
        for path in paths:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle = open(path, "a+")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.seek(0)
                holder = handle.read().strip() or "an unknown process"
                handle.close()
                raise LockError(f"{path}: another run holds this lock ({holder}); wait for it "
                                f"to end or stop it") from None
            handle.seek(0)
            handle.truncate()
            handle.write(f"pid {os.getpid()}: {command}\n")
            handle.flush()
            handles.append(handle)
        yield
    finally:
        for handle in handles:
            handle.close()
