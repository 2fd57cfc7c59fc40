"""Access schedules shared by the bench generator and the checkerboard measurement."""

from dataclasses import dataclass

PERIOD_NS = 50.0
FIRST_RISE_NS = 10.0
HIGH_NS = 25.0
IDLE_CYCLES = 3
RESET_CYCLES = 1
BITS = 16
ROWS = 16


@dataclass(frozen=True)
class Access:
    cycle: int
    write: bool
    row: int
    word: int


def checkerboard_word(row, inverse):
    word = sum(((row + bit) % 2) << bit for bit in range(BITS))
    return word ^ 0xFFFF if inverse else word


def checkerboard():
    """Writes the checkerboard, reads it, then the same with its inverse."""
    accesses = []
    cycle = IDLE_CYCLES
    for inverse in (False, True):
        for write in (True, False):
            for row in range(ROWS):
                accesses.append(Access(cycle, write, row, checkerboard_word(row, inverse)))
                cycle += 1
    return accesses


def alternating(pairs=16):
    """Write then read of each row, for the average-power figure."""
    accesses = []
    cycle = IDLE_CYCLES
    for row in range(pairs):
        word = checkerboard_word(row, False)
        accesses.append(Access(cycle, True, row % ROWS, word))
        accesses.append(Access(cycle + 1, False, row % ROWS, word))
        cycle += 2
    return accesses


def rise_ns(cycle):
    return FIRST_RISE_NS + cycle * PERIOD_NS


def stop_ns(accesses):
    return rise_ns(accesses[-1].cycle + 1) + 5.0
