import math
from bisect import bisect_left
from dataclasses import dataclass


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wave:
    time: tuple
    value: tuple
    name: str = "wave"

    def __post_init__(self):
        if len(self.time) != len(self.value) or len(self.time) < 2:
            raise MeasureError(f"{self.name}: needs matching time and value columns of two points or more")
        if any(later < earlier for earlier, later in zip(self.time, self.time[1:])):
            raise MeasureError(f"{self.name}: time runs backwards")
        if not all(math.isfinite(number) for number in self.time + self.value):
            raise MeasureError(f"{self.name}: holds a value that is not a number")

    def window(self, start, stop):
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise MeasureError(
                f"{self.name}: window {start:.4g} to {stop:.4g} s lies outside the run"
                f" ({self.time[0]:.4g} to {self.time[-1]:.4g} s)"
            )
        return bisect_left(self.time, start), bisect_left(self.time, stop)

    def at(self, moment):
        if not self.time[0] <= moment <= self.time[-1]:
            raise MeasureError(f"{self.name}: {moment:.4g} s lies outside the run")
        index = bisect_left(self.time, moment)
        if self.time[index] == moment:
            return self.value[index]
        return interpolate(self.time[index - 1], self.value[index - 1], self.time[index], self.value[index], moment)


def interpolate(time0, value0, time1, value1, moment):
    if time1 == time0:
        return value1
    return value0 + (value1 - value0) * (moment - time0) / (time1 - time0)


def crossing(wave, level, rising, start, stop):
    """First time in [start, stop] at which the wave passes level in the given direction."""
    first, last = wave.window(start, stop)
    first = max(first, 1)
    for index in range(first, min(last + 1, len(wave.time))):
        before, after = wave.value[index - 1], wave.value[index]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            moment = wave.time[index - 1] + (level - before) * (wave.time[index] - wave.time[index - 1]) / (after - before)
            if moment < start:
                continue
            if moment > stop:
                break
            return moment
    sense = "rise" if rising else "fall"
    raise MeasureError(f"{wave.name} does not {sense} through {level:.4g} between {start:.4g} and {stop:.4g} s")


def delay(source, target, vdd, source_rising, target_rising, start, stop):
    """50% to 50% delay from the first source edge in the window to the next target edge."""
    begin = crossing(source, vdd / 2, source_rising, start, stop)
    end = crossing(target, vdd / 2, target_rising, begin, stop)
    return end - begin


def transition(wave, vdd, rising, start, stop, low=0.2, high=0.8):
    """20% to 80% transition time of the first such edge in the window."""
    if rising:
        begin = crossing(wave, low * vdd, True, start, stop)
        end = crossing(wave, high * vdd, True, begin, stop)
    else:
        begin = crossing(wave, high * vdd, False, start, stop)
        end = crossing(wave, low * vdd, False, begin, stop)
    return end - begin


def extreme(wave, start, stop, highest=True):
    first, last = wave.window(start, stop)
    values = [wave.at(start), wave.at(stop)] + list(wave.value[first:last])
    return max(values) if highest else min(values)


def integral(wave, start, stop):
    """Trapezoidal integral of the wave over [start, stop]; a repeated time point is a step."""
    first, last = wave.window(start, stop)
    points = [(start, wave.at(start))]
    points += [(wave.time[index], wave.value[index]) for index in range(first, last) if start < wave.time[index] < stop]
    points.append((stop, wave.at(stop)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))


def slowest(cases):
    """The case with the largest delay, from a mapping of case name to (delay, transition)."""
    if not cases:
        raise MeasureError("no case to pick the slowest from")
    name = max(sorted(cases), key=lambda key: cases[key][0])
    return name, cases[name]


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read waveforms: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != wanted:
        raise MeasureError(f"{path}: columns are {header}, expected {wanted}")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        for column, value in zip(columns, values):
            column.append(value)

    time = tuple(columns[0])
    return {name: Wave(time, tuple(column), name) for name, column in zip(names, columns[1:])}
