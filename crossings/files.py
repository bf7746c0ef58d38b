# Whole-file writes and run locks

import fcntl
import hashlib
import os
import signal
from contextlib import contextmanager
from pathlib import Path

# Longest file name stem that lists a subset's cells; a longer one gives a count and a hash
LISTED_LENGTH = 160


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


def write_texts(texts):
    """Write several files so that a reader sees all of them old or all of them new.

    Every file is written and synced beside its target first. The renames then run
    with the ending signals blocked, so a SIGTERM or Ctrl-C can't fall between them.
    """
    staged = []
    try:
        for path, text in texts.items():
            path = Path(path)
            temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            staged.append((temporary, path))
            with open(temporary, "w") as handle:
                handle.write(text)
                handle.flush()
                os.fsync(handle.fileno())
        blocked = {signal.SIGTERM, signal.SIGINT, signal.SIGHUP}
        earlier = signal.pthread_sigmask(signal.SIG_BLOCK, blocked)
        try:
            for temporary, path in staged:
                os.replace(temporary, path)
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, earlier)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [path for _, path in staged]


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


def subset_name(base, cells):
    """File name stem of a result of some cells alone: base+cell+cell, in order of name.

    A corner's own results are named by base alone, so a subset never takes
    their name, and the same cells in any order give the same name.
    """
    if not cells:
        raise ValueError(f"{base}: a subset needs at least one cell")
    listed = "+".join([base, *sorted(cells)])
    if len(listed) <= LISTED_LENGTH:
        return listed
    digest = hashlib.sha256(" ".join(sorted(cells)).encode()).hexdigest()[:12]
    return f"{base}+{len(cells)}_cells_{digest}"
