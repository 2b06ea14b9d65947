#!/usr/bin/env python3
"""Figures of the whole-macro benches, from the waveforms that a deck writes with wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SAMPLE_BEFORE_NS = 0.1   # Q is judged this long before the next rising edge
RAIL_SHARE = 0.1         # a bit is right within 10% of its rail


class MeasureError(Exception):
    pass


def read_waves(path):
    """{name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have the {len(names)} columns that the header names")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"the waveform file has no {name}")
    return waves[key]


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    above = signal >= level
    found = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    result = []
    for index in found:
        span = signal[index + 1] - signal[index]
        share = (level - signal[index]) / span if span else 0.0
        result.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(result)


def value_at(time, signal, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment * 1e9:.3f} ns is outside the run")
    return float(np.interp(moment, time, signal))


def read_expect(path):
    """Header values and the (cycle, word, data) of each read to check."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no expect file {path}")
    header, reads = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) > 2 and words[1] == "period_ns":
                header = {words[i]: float(words[i + 1]) for i in range(1, len(words) - 1, 2)}
            continue
        try:
            cycle, word, data = (int(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{line}'") from None
        reads.append((cycle, word, data))
    if "period_ns" not in header or not reads:
        raise MeasureError(f"{path} names no period or no read")
    return header, reads


def clock_edges(waves, vdd, cycles):
    edges = crossings(wave(waves, "time"), wave(waves, "v(clk)"), vdd / 2)
    if len(edges) < cycles:
        raise MeasureError(f"the run has {len(edges)} rising clock edges, not the {cycles} that the stimulus needs")
    return edges


def bits_ok(waves, reads, edges, vdd, bits=4):
    """Bits whose Q lies within 10% of the right rail just before the next rising edge."""
    time, good = wave(waves, "time"), 0
    for cycle, _, data in reads:
        moment = edges[cycle + 1] - SAMPLE_BEFORE_NS * 1e-9
        for bit in range(bits):
            level = value_at(time, wave(waves, f"v(q{bit})"), moment)
            good += level >= (1 - RAIL_SHARE) * vdd if (data >> bit) & 1 else level <= RAIL_SHARE * vdd
    return good


def access_ns(waves, reads, edges, vdd, bits=4):
    """Worst delay from the clock edge to Q crossing half the supply. Every checked read must flip every bit, so a bit
    that starts at its new value, or never reaches it in the cycle, gives nan."""
    time, worst = wave(waves, "time"), 0.0
    for cycle, _, data in reads:
        start, stop = edges[cycle], edges[cycle + 1]
        for bit in range(bits):
            signal = wave(waves, f"v(q{bit})")
            rising = bool((data >> bit) & 1)
            if (value_at(time, signal, start) >= vdd / 2) == rising:
                return math.nan
            moments = [moment for moment in crossings(time, signal, vdd / 2, rising) if start < moment <= stop]
            if not moments:
                return math.nan
            worst = max(worst, (moments[0] - start) * 1e9)
    return worst


def energy_pj(waves, reads, edges, vdd):
    """Largest supply energy of one read cycle, from the current into the bench's vdd source."""
    time, current, worst = wave(waves, "time"), wave(waves, "i(vdd)"), -math.inf
    for cycle, _, _ in reads:
        inside = (time >= edges[cycle]) & (time <= edges[cycle + 1])
        if inside.sum() < 2:
            raise MeasureError(f"cycle {cycle} has no samples")
        worst = max(worst, -vdd * float(np.trapezoid(current[inside], time[inside])) * 1e12)
    return worst


def idle_ua(waves, reads, edges, window_ns=0.5):
    """Largest mean supply current over the quiet end of each read cycle, the last 0.6 to 0.1 ns before the next
    rising edge, when the bitlines are precharged and only the bias, the enabled trim legs and leakage draw."""
    time, worst = wave(waves, "time"), -math.inf
    for cycle, _, _ in reads:
        stop = edges[cycle + 1] - SAMPLE_BEFORE_NS * 1e-9
        start = stop - window_ns * 1e-9
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the quiet window of cycle {cycle} is outside the run")
        worst = max(worst, mean_current_ua(waves, start, stop, points=101))
    return worst


def sense_fire(time, sae, edges, cycle, vdd):
    """First time SAE crosses half the supply, rising, within the cycle."""
    fires = [moment for moment in crossings(time, sae, vdd / 2) if edges[cycle] < moment < edges[cycle + 1]]
    if not fires:
        raise MeasureError(f"SAE does not fire in cycle {cycle}")
    return fires[0]


def bl_diff_mv(waves, reads, edges, vdd, bits=4, columns_per_bit=4):
    """Smallest and largest bitline differential of the read columns where SAE crosses half the supply."""
    time, sae = wave(waves, "time"), wave(waves, "v(xdut.sae)")
    found = []
    for cycle, word, _ in reads:
        fire = sense_fire(time, sae, edges, cycle, vdd)
        for bit in range(bits):
            column = columns_per_bit * bit + (word & 3)
            high = value_at(time, wave(waves, f"v(xdut.bl{column})"), fire)
            low = value_at(time, wave(waves, f"v(xdut.blb{column})"), fire)
            found.append(abs(high - low) * 1e3)
    return min(found), max(found)


def wordline_at_sense_mv(waves, reads, edges, vdd):
    """Highest voltage of the read row's wordline where SAE crosses half the supply, so a read that is still
    discharging its bitlines when it decides shows."""
    time, sae, worst = wave(waves, "time"), wave(waves, "v(xdut.sae)"), -math.inf
    for cycle, word, _ in reads:
        wordline = wave(waves, f"v(xdut.wl{word >> 2})")
        worst = max(worst, value_at(time, wordline, sense_fire(time, sae, edges, cycle, vdd)) * 1e3)
    return worst


def bl_swing_mv(waves, reads, edges, columns=16):
    """Largest drop of any bitline within a read cycle, from its level at the rising edge to its lowest point."""
    time, worst = wave(waves, "time"), 0.0
    for cycle, _, _ in reads:
        inside = (time >= edges[cycle]) & (time <= edges[cycle + 1])
        if inside.sum() < 2:
            raise MeasureError(f"cycle {cycle} has no samples")
        for column in range(columns):
            for name in (f"v(xdut.bl{column})", f"v(xdut.blb{column})"):
                signal = wave(waves, name)
                start = value_at(time, signal, edges[cycle])
                worst = max(worst, (start - float(signal[inside].min())) * 1e3)
    return worst


def enable_names(amplifiers=4):
    """Leg enables of the sense amplifiers as the offset deck names them."""
    names = []
    for amplifier in range(amplifiers):
        for side in ("zero", "one"):
            names += [f"v(en_{side}{amplifier}_{bit})" for bit in range(4)] + [f"v(en_{side}{amplifier}_half)"]
    return names


def trim_setup_ns(waves, vdd, names=None):
    """Shortest time from the last change of any leg enable to a rising SAE."""
    time = wave(waves, "time")
    fires = crossings(time, wave(waves, "v(sae)"), vdd / 2)
    if not len(fires):
        raise MeasureError("SAE never fires")
    changes = []
    for name in names or enable_names():
        signal = wave(waves, name)
        changes += list(crossings(time, signal, vdd / 2)) + list(crossings(time, signal, vdd / 2, rising=False))
    changes = np.array(sorted(changes))
    worst = math.inf
    for fire in fires:
        before = changes[changes <= fire]
        worst = min(worst, (fire - (before[-1] if len(before) else time[0])) * 1e9)
    return worst


def calibration_cycles(waves, vdd):
    """Rising clock edges from the last release of RST_N to the rise of DONE; nan if DONE never rises after it."""
    time = wave(waves, "time")
    releases = crossings(time, wave(waves, "v(rst_n)"), vdd / 2)
    if not len(releases):
        raise MeasureError("RST_N is never released")
    done = [moment for moment in crossings(time, wave(waves, "v(done)"), vdd / 2) if moment > releases[-1]]
    if not done:
        return math.nan
    edges = crossings(time, wave(waves, "v(clk)"), vdd / 2)
    return int(np.sum((edges > releases[-1]) & (edges <= done[0])))


def sleep_rises(waves, vdd, sleep="v(sleep)"):
    """The rises of SLEEP after the first rising clock edge: the power-downs of a run."""
    time, level = wave(waves, "time"), wave(waves, sleep)
    edges = crossings(time, wave(waves, "v(clk)"), vdd / 2)
    if not len(edges):
        raise MeasureError("the clock never rises")
    # the logic's outputs settle in the first picoseconds of a run, before the clock starts
    rises = crossings(time, level, vdd / 2)
    return rises[rises > edges[0]]


def power_down(waves, vdd, sleep="v(sleep)", bias="v(trim_bias)", settle_ns=1.0):
    """The trim bias at the end of the first power-down after the clock starts (its largest level over the last nanosecond before
    SLEEP falls, in mV), and the wake from the rising edge that took PD low, the last one before SLEEP falls,
    to the rise of DONE (ns, nan if DONE never rises again)."""
    time, level = wave(waves, "time"), wave(waves, sleep)
    edges = crossings(time, wave(waves, "v(clk)"), vdd / 2)
    rises = sleep_rises(waves, vdd, sleep)
    if not len(rises):
        raise MeasureError("SLEEP never rises")
    falls = [moment for moment in crossings(time, level, vdd / 2, rising=False) if moment > rises[0]]
    if not falls:
        raise MeasureError("SLEEP never falls after its rise")
    window = (time >= falls[0] - settle_ns * 1e-9) & (time <= falls[0])
    if window.sum() < 1 or falls[0] - settle_ns * 1e-9 < rises[0]:
        raise MeasureError("the power-down is shorter than the window at its end")
    asleep_mv = float(wave(waves, bias)[window].max()) * 1e3

    taken = edges[edges < falls[0]]
    if not len(taken):
        raise MeasureError("no rising clock edge before SLEEP falls")
    done = [moment for moment in crossings(time, wave(waves, "v(done)"), vdd / 2) if moment > falls[0]]
    wake = (done[0] - taken[-1]) * 1e9 if done else math.nan
    return asleep_mv, wake


def mean_current_ua(waves, start, stop, points=1001):
    """Mean supply current into the macro between two moments, from the current of the bench's vdd source. The time
    step is long when nothing switches, so the window is resampled."""
    time = wave(waves, "time")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is not inside the run")
    grid = np.linspace(start, stop, points)
    return -float(np.trapezoid(np.interp(grid, time, wave(waves, "i(vdd)")), grid)) / (stop - start) * 1e6


def standby_ua(waves, header, edges, skip_cycles=2):
    """Mean supply current over the whole cycles of a power-down, from skip_cycles after the edge that first
    takes PD to the edge after the last one, with the clock running."""
    try:
        first, last = int(header["sleep_first_cycle"]), int(header["sleep_last_cycle"])
    except KeyError:
        raise MeasureError("the expect file names no power-down") from None
    if last < first + skip_cycles:
        raise MeasureError("the power-down is too short to measure")
    return mean_current_ua(waves, edges[first + skip_cycles], edges[last + 1])


def read_words(waves, reads, edges, vdd, bits=4):
    """(cycle, word, expected, read) with each bit of Q taken against half the supply before the next edge."""
    time, found = wave(waves, "time"), []
    for cycle, word, data in reads:
        moment = edges[cycle + 1] - SAMPLE_BEFORE_NS * 1e-9
        value = sum((value_at(time, wave(waves, f"v(q{bit})"), moment) > vdd / 2) << bit for bit in range(bits))
        found.append((cycle, word, data, value))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bits", "words", "read", "offset", "standby"])
    parser.add_argument("--waves", required=True)
    parser.add_argument("--expect", help="reads to check (bits and read)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--reset", action="store_true",
                        help="standby: RST_N is pulled low during the power-down, so print the new calibration's cycles")
    options = parser.parse_args(argv)
    try:
        waves = read_waves(options.waves)
        if options.bench == "offset":
            print(f"trim_setup_ns = {trim_setup_ns(waves, options.vdd):.4f}")
            print(f"calibration_cycles = {calibration_cycles(waves, options.vdd)}")
            # the deck powers down only where a case asks for it; a case that needs these figures
            # and gets none fails in the sign-off
            if not len(sleep_rises(waves, options.vdd)):
                print("# no power-down in this run, so no sleep_bias_mv or wake_ns")
                return
            asleep, wake = power_down(waves, options.vdd)
            print(f"sleep_bias_mv = {asleep:.2f}")
            print(f"wake_ns = {wake:.2f}")
            return
        if not options.expect:
            raise MeasureError(f"{options.bench} needs --expect")
        header, reads = read_expect(options.expect)
        edges = clock_edges(waves, options.vdd, int(header.get("cycles", 0)))
        if options.bench == "standby":
            # a power-down cut short by RST_N has no settled stretch to measure
            if not options.reset:
                print(f"standby_ua = {standby_ua(waves, header, edges):.4f}")
            print(f"wake_bits_ok = {bits_ok(waves, reads, edges, options.vdd)}")
            asleep, wake = power_down(waves, options.vdd, sleep="v(xdut.sleep)", bias="v(xdut.trim_bias)")
            print(f"sleep_bias_mv = {asleep:.2f}")
            if options.reset:
                print(f"calibration_cycles = {calibration_cycles(waves, options.vdd)}")
            else:
                print(f"wake_ns = {wake:.2f}")
            return
        if options.bench == "words":
            for cycle, word, data, value in read_words(waves, reads, edges, options.vdd):
                print(f"cycle {cycle:3d}  word {word:2d}  wrote {data:X}  read {value:X}  {'ok' if value == data else 'WRONG'}")
        print(f"bits_ok = {bits_ok(waves, reads, edges, options.vdd)}")
        if options.bench == "read":
            print(f"access_ns = {access_ns(waves, reads, edges, options.vdd):.4f}")
            print(f"energy_pj = {energy_pj(waves, reads, edges, options.vdd):.4f}")
            print(f"idle_ua = {idle_ua(waves, reads, edges):.3f}")
            smallest, largest = bl_diff_mv(waves, reads, edges, options.vdd)
            print(f"bl_diff_mv = {smallest:.2f}")
            print(f"bl_diff_max_mv = {largest:.2f}")
            print(f"bl_swing_mv = {bl_swing_mv(waves, reads, edges):.2f}")
            print(f"wl_at_sae_mv = {wordline_at_sense_mv(waves, reads, edges, options.vdd):.2f}")
    except MeasureError as error:
        sys.exit(f"measure.py: {error}")


if __name__ == "__main__":
    main()
