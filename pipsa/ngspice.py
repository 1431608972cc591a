"""Running ngspice in batch mode and reading its wrdata tables."""

import contextlib
import fcntl
import os
import pathlib
import subprocess
import tempfile
import threading
import time

import numpy as np

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


# A whole-modulator run holds about 0.7 GB, mostly the kit's models, and signoff may run as
# many decks of its own beside ours, so each slot sets aside 2 GB for both and the rest.
SLOT_MEMORY = 2 * 2**30
SLOT_FOLDER = pathlib.Path(tempfile.gettempdir()) / "pipsa-ngspice-slots"


class SimulationError(RuntimeError):
    pass


def slot_count():
    """Simulation slots of this machine: one a core, at most one per SLOT_MEMORY."""
    memory = os.sysconf("SC_PHYS_PAGES") * os.sysconf("SC_PAGE_SIZE")
    return max(1, min(os.cpu_count() or 1, memory // SLOT_MEMORY))


# block runs and pipe sessions, ahead of every record ranked by its simulated span in ns
SESSION_RANK = 10**9


@contextlib.contextmanager
def machine_slot(rank=0, count=None, folder=None, poll=1.0):
    """Hold one of the machine's simulation slots, shared by every bench process through lock files.

    While a run of a higher rank waits, no lower one takes a slot; the benches rank their
    records by simulated span, so the longest start first.
    """
    folder = pathlib.Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    count = count or slot_count()
    ticket, ticket_path = _ticket(folder, rank)
    try:
        while True:
            slot = None if _higher_waiting(folder, rank) else _free_slot(folder, count)
            if slot and _higher_waiting(folder, rank):
                # A higher rank registered between the check and the take: hand the slot back.
                fcntl.flock(slot[1], fcntl.LOCK_UN)
                slot[1].close()
                slot = None
            if slot:
                break
            time.sleep(poll)
    finally:
        ticket_path.unlink(missing_ok=True)
        ticket.close()
    index, handle = slot
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def _ticket(folder, rank):
    """A waiting run's file, locked before it gets its name, so that an unlocked one is stale."""
    name = f"{rank:012d}-{os.getpid()}-{threading.get_ident()}"
    handle = open(folder / f"new-{name}", "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    path = folder / f"wait-{name}"
    (folder / f"new-{name}").rename(path)
    return handle, path


def _higher_waiting(folder, rank):
    for path in folder.glob("wait-*"):
        if int(path.name.split("-")[1]) <= rank:
            continue
        try:
            handle = open(path)
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            # left by a run that died, unless a new waiter has since taken the same name
            with contextlib.suppress(FileNotFoundError):
                if os.stat(path).st_ino == os.fstat(handle.fileno()).st_ino:
                    path.unlink()
    return False


def _free_slot(folder, count):
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


def kit_library(corner="tt"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise SimulationError(f"kit library missing: {path}")
    return f".lib {path} {corner}"


def run(deck_text, folder, name="run", timeout=1800, rank=0):
    """Run one deck in folder in a machine slot and return its log; any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    with machine_slot(rank):
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {deck}: " + "; ".join(fatal[:3]))
    return log


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale into a dict of arrays.

    columns names the saved vectors in order; the first column is the scale.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    table = {"scale": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, index + 1]
    return table


def echoed(log, name):
    """The number that a deck echoed as 'name = value'; a missing or garbled one raises."""
    values = []
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if right and left.strip() == name:
            values.append(right.strip())
    if len(values) != 1:
        raise SimulationError(f"{name} echoed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise SimulationError(f"{name} = {values[0]!r} is not a number") from None
