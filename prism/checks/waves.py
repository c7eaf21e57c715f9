"""Input schedules, wrdata waveforms and the rail figures that the transient checks share."""

import bisect
import dataclasses
import math
import os

RAMP_S = 50e-12
WAVES = "sample_{sample}.txt"


class WaveError(Exception):
    pass


# input schedule

def tour(count):
    """States 0..count-1 in an order that makes every change between two of them exactly once."""
    unused = {state: [other for other in range(count) if other != state] for state in range(count)}
    stack, order = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop(0))
        else:
            order.append(stack.pop())
    return order[::-1]


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Input states in visiting order, each held for hold_s after the first settles for settle_s.
    max_step_s, when set, bounds ngspice's time step, so that a peak between two saved points is not
    lost however long the hold."""
    names: tuple
    states: tuple
    settle_s: float
    hold_s: float
    steps: int = 120
    max_step_s: float = None

    @property
    def step_s(self):
        return self.hold_s / self.steps

    @property
    def changes(self):
        return len(self.states) - 1

    def start(self, index):
        return self.settle_s + index * self.hold_s

    @property
    def stop_s(self):
        return self.start(self.changes)

    def label(self, index):
        """Change `index`, or the settling of the first state for -1."""
        names = "".join(self.names)
        if index < 0:
            return f"{names}={''.join(map(str, self.states[0]))} at the start"
        before, after = self.states[index], self.states[index + 1]
        return f"{names}={''.join(map(str, before))}->{''.join(map(str, after))}"

    def windows(self):
        """(index, begin, end, state) of the first settling (index -1) and of every change."""
        yield -1, 0.0, self.settle_s, self.states[0]
        for index in range(self.changes):
            yield index, self.start(index), self.start(index + 1), self.states[index + 1]


def pwl(values, schedule, high, low=0.0, delay=0.0):
    """A rail that starts at values[0] and ramps to values[k] at the start of change k. A rising edge
    starts `delay` later than a falling one."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = schedule.start(index - 1) + (delay if values[index] > values[index - 1] else 0.0)
            points += [(start, values[index - 1]), (start + RAMP_S, values[index])]
    return "pwl(" + " ".join(f"{time:.6g} {high if value else low:g}" for time, value in points) + ")"


def sample_lines(schedule, saved, samples, seed):
    """The control lines of one transient run per mismatch sample (one run without samples), each
    written to its WAVES file."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    # setseed then reset draws every mismatch parameter of the kit again, the same for the same seed
    # whatever ran before; a seed set at start-up gives no such repeatable first draw.
    for sample in range(max(samples, 1)):
        if samples:
            lines += [f"setseed {seed + sample}", "reset"]
        limit = f" 0 {schedule.max_step_s:.4g}" if schedule.max_step_s else ""
        lines += [f"tran {schedule.step_s:.4g} {schedule.stop_s:.6g}{limit}",
                  f"wrdata {WAVES.format(sample=sample)} {saved}", "destroy all"]
    return lines


# waveforms

def read(path, stop_s, columns):
    """{"time" and each column: volts} of one wrdata file, checked to be numbers from 0 to stop_s."""
    if not path.is_file():
        raise WaveError(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").split("\n")
    names = ["time"] + [f"v({column})" for column in columns]
    if lines[0].split() != names:
        raise WaveError(f"{path} does not begin with the columns {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}, line {number}: '{line.strip()}' is not {len(names)} numbers")
        if rows and values[0] < rows[-1][0]:
            raise WaveError(f"{path}, line {number}: the time runs backwards")
        rows.append(values)
    if len(rows) < 2 or rows[0][0] > 0 or rows[-1][0] < stop_s * (1 - 1e-9):
        raise WaveError(f"{path} does not cover 0 to {stop_s:g} s")
    return dict(zip(["time", *columns], map(list, zip(*rows))))


def at(times, values, moment):
    index = min(max(bisect.bisect_left(times, moment), 1), len(times) - 1)
    before, after = times[index - 1], times[index]
    share = 0.0 if after == before else (moment - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def window(times, rail, rail_n, begin, end):
    """(time, rail, rail_n) from begin to end, with both ends interpolated."""
    first, last = bisect.bisect_right(times, begin), bisect.bisect_left(times, end)
    inside = list(zip(times[first:last], rail[first:last], rail_n[first:last]))
    return ([(begin, at(times, rail, begin), at(times, rail_n, begin))] + inside
            + [(end, at(times, rail, end), at(times, rail_n, end))])


def overlap(points):
    """The highest level of the lower rail, also where the rails cross between two points."""
    highest = max(min(rail, rail_n) for _, rail, rail_n in points)
    for (_, rail, rail_n), (_, next_rail, next_rail_n) in zip(points, points[1:]):
        before, after = rail - rail_n, next_rail - next_rail_n
        if before * after < 0:
            share = before / (before - after)
            highest = max(highest, rail + share * (next_rail - rail))
    return highest


# pool

def cores():
    """Cores this process may run on, which taskset and CI containers can make fewer than os.cpu_count()."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
