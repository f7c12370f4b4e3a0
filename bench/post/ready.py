"""Wake time of the channel from a wrdata record of en, rst, outp and outn."""

import argparse
import os
import sys

import numpy as np

from wrdata import DataError, read, report, resolve

BAND = 10e-3


def crossing(time, values, level, rising, after):
    first, second = values[:-1], values[1:]
    if rising:
        candidates = np.flatnonzero((first < level) & (second >= level))
    else:
        candidates = np.flatnonzero((first > level) & (second <= level))

    for index in candidates:
        fraction = (level - first[index]) / (second[index] - first[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if moment >= after:
            return moment
    return None


def deviation(time, values, start, end, final):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return points, np.interp(points, time, values) - final


def last_exit(points, offsets):
    outside = np.flatnonzero(np.abs(offsets) > BAND)
    if outside.size == 0:
        return points[0]

    # the end point sits on the final value, so the last point outside has a successor
    last = outside[-1]
    edge = BAND if offsets[last] > 0 else -BAND
    fraction = (offsets[last] - edge) / (offsets[last] - offsets[last + 1])
    return points[last] + fraction * (points[last + 1] - points[last])


def measure(record, vdd, hold):
    time = record.time
    enable = record.column("en")
    reset = record.column("rst")
    outputs = [record.column("outp"), record.column("outn")]
    half = vdd / 2

    # en rising, then rst falling
    t_enable = crossing(time, enable, half, True, time[0])
    if t_enable is None:
        raise DataError("en never rises through vdd/2")
    t_release = crossing(time, reset, half, False, t_enable)
    if t_release is None:
        raise DataError("rst never falls through vdd/2 after en rises")
    # a record stopped exactly at the hold can print its last time a hair short
    t_end = t_release + hold
    if time[-1] < t_end * (1 - 1e-9):
        raise DataError(f"record ends at {time[-1] * 1e6:.4g} us, before rst release + {hold * 1e6:.4g} us")

    # each output against its own value at the end of the hold
    stands = True
    t_settled = t_enable
    for values in outputs:
        final = np.interp(t_end, time, values)
        _, offsets = deviation(time, values, t_release, t_end, final)
        stands = stands and bool(np.all(np.abs(offsets) <= BAND))
        t_settled = max(t_settled, last_exit(*deviation(time, values, t_enable, t_end, final)))

    release = t_release - t_enable
    settle = t_settled - t_enable
    return {
        "ready_us": (release if stands else settle) * 1e6,
        "release_us": release * 1e6,
        "settle_us": settle * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ready.py")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--hold", type=float, required=True, help="seconds after release that the outputs must hold")
    args = parser.parse_args(argv)

    def figures():
        if args.vdd is None:
            raise DataError("no --vdd given and SIGNOFF_VDD is not set")
        if not args.vdd > 0:
            raise DataError(f"vdd {args.vdd} is not positive")
        if not args.hold > 0:
            raise DataError(f"hold {args.hold} is not positive")
        return measure(read(resolve(args.file)), args.vdd, args.hold)

    return report("ready", figures)


if __name__ == "__main__":
    sys.exit(main())
