#!/usr/bin/env python3
import os

PERIOD = 1e-6
FIRST_RISE = 0.5e-6
EDGE = 5e-9
LAUNCH = 12e-9
HIGH = 1.2
IDLE_CYCLES = 6
TAIL_CYCLES = 3


def frame_bits(fail_step):
    return [1, int(fail_step == 0)] + [(fail_step >> shift) & 1 for shift in (2, 1, 0)]


def ramp(points, time, start, end):
    points.append((time, start))
    points.append((time + EDGE, end))


def waveform(tdo_per_cycle, mux_cycle, done_cycle, return_to_zero=False, cycles=None):
    """Piecewise-linear TCK, TDO, MUX_SEL and DONE, each changing LAUNCH after a rising edge."""
    cycles = len(tdo_per_cycle) if cycles is None else cycles
    clock, data, mux, done = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    previous = 0
    for cycle in range(cycles):
        rise = FIRST_RISE + cycle * PERIOD
        ramp(clock, rise, 0.0, HIGH)
        ramp(clock, rise + PERIOD / 2, HIGH, 0.0)
        launch = rise + LAUNCH
        bit = tdo_per_cycle[cycle]
        if return_to_zero:
            if bit:
                ramp(data, rise + PERIOD / 4, 0.0, HIGH)
                ramp(data, rise + 3 * PERIOD / 4, HIGH, 0.0)
        elif bit != previous:
            ramp(data, launch, previous * HIGH, bit * HIGH)
        previous = bit
        if cycle == mux_cycle:
            ramp(mux, launch, 0.0, HIGH)
        if cycle == done_cycle:
            ramp(done, launch, 0.0, HIGH)
    end = FIRST_RISE + cycles * PERIOD
    return end, [clock, data, mux, done]


def level(points, time):
    value = points[0][1]
    for index, (when, target) in enumerate(points):
        if when > time:
            before_time, before_value = points[index - 1]
            return before_value + (target - before_value) * (time - before_time) / (when - before_time)
        value = target
    return value


def write(path, end, signals):
    times = sorted({when for points in signals for when, _ in points} | {end})
    with open(path, "w") as handle:
        handle.write(" time v(tck) v(tdo) v(mux_sel) v(done)\n")
        for time in times:
            values = " ".join(f"{level(points, time):.6e}" for points in signals)
            handle.write(f" {time:.10e} {values}\n")


def sequence(fail_step, bits=None):
    bits = frame_bits(fail_step) if bits is None else bits
    tdo = [0] * (IDLE_CYCLES + 1) + bits + [0] * (TAIL_CYCLES + 1)
    return tdo, IDLE_CYCLES, IDLE_CYCLES + 1 + len(bits)


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    names = {0: "pass", 1: "fail_check", 2: "fail_code_low", 3: "fail_code_mid", 4: "fail_code_high"}
    for fail_step, name in names.items():
        tdo, mux_cycle, done_cycle = sequence(fail_step)
        write(os.path.join(folder, f"tdo_{name}.txt"), *waveform(tdo, mux_cycle, done_cycle))

    # data held only around the falling edges: a rising-edge sampler reads no frame
    tdo, mux_cycle, done_cycle = sequence(3)
    write(os.path.join(folder, "tdo_return_to_zero.txt"),
          *waveform(tdo, mux_cycle, done_cycle, return_to_zero=True))

    tdo, mux_cycle, done_cycle = sequence(0, bits=[1, 1, 0, 1, 1])
    write(os.path.join(folder, "tdo_pass_with_step.txt"), *waveform(tdo, mux_cycle, done_cycle))

    tdo, mux_cycle, done_cycle = sequence(2)
    write(os.path.join(folder, "tdo_short.txt"),
          *waveform(tdo, mux_cycle, done_cycle, cycles=IDLE_CYCLES + 4))

    tdo, mux_cycle, done_cycle = sequence(0, bits=[0, 0, 0, 0, 0])
    write(os.path.join(folder, "tdo_no_start.txt"), *waveform(tdo, mux_cycle, done_cycle))

    with open(os.path.join(folder, "tdo_garbled.txt"), "w") as handle:
        handle.write(" time v(tck) v(tdo)\n 0.0 0.0 0.0\n 1.0e-6 1.2 ngspice stopped\n")


if __name__ == "__main__":
    main()
