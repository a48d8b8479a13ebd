"""Figures of the comparator offset bench: threshold against VREF after auto-zero, and decisions that flip.

The deck bisects the input (OUT - VREF) of the second of two rows, once after a first row far above VREF and
once after one far below, and prints every trial as SIDE_trialK_mv with SIDE_trialK_decision (1 when the
comparator found OUT above VREF). The threshold of a side lies between the highest input decided 0 and the
lowest decided 1. It then strobes five times with the input held 0.1 mV either side of the threshold and
prints each read as held_CASE_readK_decision, in time order.
"""

import re
import sys

from .common import LINE, MeasureError, emit, folder

SIDES = ("high", "low")
CASES = ("above", "below")
TRIAL = re.compile(r"^(high|low)_trial(\d+)_(mv|decision)$")
READ = re.compile(r"^held_(above|below)_read(\d+)_decision$")


def printed(text):
    """Every 'name = number' line, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def decision(name, value):
    if value not in (0.0, 1.0):
        raise MeasureError(f"{name} is {value:g}, not a decision of 0 or 1")
    return int(value)


def threshold(trials, side):
    """Midpoint of the bracket left by the trials (input in mV, decision), and the bracket's width."""
    if len(trials) < 3:
        raise MeasureError(f"only {len(trials)} trials after a {side} row")
    low = [level for level, above in trials if not above]
    high = [level for level, above in trials if above]
    if not low or not high:
        raise MeasureError(f"every trial after a {side} row gave {1 if high else 0}, so the threshold lies outside the search")
    if max(low) >= min(high):
        raise MeasureError(f"after a {side} row an input of {max(low):g} mV gave 0 and {min(high):g} mV gave 1")
    return (max(low) + min(high)) / 2, min(high) - max(low)


def changes(reads):
    return sum(1 for first, second in zip(reads, reads[1:]) if first != second)


def figures(found):
    trials = {side: {} for side in SIDES}
    reads = {case: {} for case in CASES}
    for name, value in found.items():
        match = TRIAL.match(name)
        if match:
            trials[match[1]].setdefault(int(match[2]), {})[match[3]] = value
        match = READ.match(name)
        if match:
            reads[match[1]][int(match[2])] = decision(name, value)

    result = {}
    bracket = 0.0
    for side in SIDES:
        pairs = []
        for number, trial in sorted(trials[side].items()):
            if set(trial) != {"mv", "decision"}:
                raise MeasureError(f"{side} trial {number} lacks its input or its decision")
            pairs.append((trial["mv"], decision(f"{side}_trial{number}_decision", trial["decision"])))
        result[f"threshold_{side}_mv"], width = threshold(pairs, side)
        bracket = max(bracket, width)

    flips = 0
    for case in CASES:
        if len(reads[case]) < 2:
            raise MeasureError(f"fewer than two reads with the input held {case} the threshold")
        if sorted(reads[case]) != list(range(len(reads[case]))):
            raise MeasureError(f"the reads held {case} the threshold are not numbered in order")
        flips += changes([reads[case][k] for k in sorted(reads[case])])

    result["offset_mv"] = max(abs(result[f"threshold_{side}_mv"]) for side in SIDES)
    result["hysteresis_mv"] = abs(result["threshold_high_mv"] - result["threshold_low_mv"])
    result["resolution_mv"] = bracket
    result["flips"] = flips
    return result


def main():
    path = folder() / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    for name, value in figures(printed(path.read_text(errors="replace"))).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cmp_offset: {error}")
