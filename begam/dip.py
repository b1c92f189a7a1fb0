"""Dip of the losing comparator output against the first stage's switching threshold."""

import os
import sys

import numpy as np

PREFIXES = {"comparator": "", "comparator_adder": "xq."}
CLOCKS = {"comparator": "clk", "comparator_adder": "clkc"}
COMPARATORS = ("a", "b")
STAGES = {"op": "opb", "on": "onb"}

# The loser is read where the clock has fallen to this share of vddd. Lower down, the
# precharge devices already pull the winner up, and both outputs could read high.
END_LEVEL = 0.9


def column_name(field):
    name = field.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def parse_numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def read_blocks(path):
    """Blocks of a wrdata file written with wr_singlescale and wr_vecnames.

    Every wrdata call, appended or not, starts with its own line of names, and its first
    column is the scale. Returns a list of dicts from column name to array.
    """
    blocks, names, rows, start = [], None, [], 0

    def close():
        if len(rows) < 2:
            raise ValueError(f"{path}:{start}: block with fewer than two rows")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise ValueError(f"{path}:{start}: a value is not finite")
        if np.any(np.diff(data[:, 0]) < 0):
            raise ValueError(f"{path}:{start}: scale not monotonic")
        block = {name: data[:, index] for index, name in enumerate(names)}
        block["scale"] = data[:, 0]
        blocks.append(block)

    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            values = parse_numbers(fields)
            if values is None:
                if any(parse_numbers([field]) is not None for field in fields):
                    raise ValueError(f"{path}:{number}: neither names nor numbers")
                if names is not None:
                    close()
                names, rows, start = [column_name(field) for field in fields], [], number
                continue
            if names is None:
                raise ValueError(f"{path}:{number}: numbers before the first line of names")
            if len(values) != len(names):
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {len(names)}")
            rows.append(values)
    if names is None:
        raise ValueError(f"{path}: no data")
    close()
    return blocks


def column(block, name, path):
    if name not in block:
        raise ValueError(f"{path}: no column {name}")
    return block[name]


def crossings(time, signal, level, rising):
    """Interpolated instants at which the signal crosses the level in one direction."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def stage_threshold(block, path):
    """Input at which the copy's output falls through half its own supply.

    The input is a column of its own, so that a DC sweep and a slow ramp in a transient
    read alike.
    """
    supply = float(np.median(column(block, "vstage", path)))
    found = crossings(column(block, "stagein", path), column(block, "stageout", path), supply / 2, rising=False)
    if not found:
        raise ValueError(f"{path}: the stage output never falls through {supply / 2:g} V")
    return found[0]


def intervals(time, clock, vddd):
    """(start, end, read) of every complete clock high interval, and how many were cut off.

    start and end are the clock's crossings of vddd/2, read is where it falls past END_LEVEL.
    """
    rises = crossings(time, clock, vddd / 2, rising=True)
    falls = crossings(time, clock, vddd / 2, rising=False)
    reads = crossings(time, clock, END_LEVEL * vddd, rising=False)
    complete, cut = [], 0
    if clock[0] > vddd / 2:
        cut += 1
    for start in rises:
        end = next((instant for instant in falls if instant > start), None)
        if end is None:
            cut += 1
            continue
        read = max((instant for instant in reads if start < instant <= end), default=end)
        complete.append((start, end, read))
    return complete, cut


def window(time, signal, start, end):
    """Samples inside [start, end] and the values interpolated at both ends."""
    inside = signal[(time >= start) & (time <= end)]
    return np.concatenate(([np.interp(start, time, signal)], inside, [np.interp(end, time, signal)]))


def decisions(block, bench, path):
    """One record per comparator and complete clock high interval of the block."""
    prefix = PREFIXES[bench]
    time = block["scale"]
    supply = float(np.median(column(block, "vdd", path)))
    vddd = float(np.median(column(block, "vddd", path)))
    periods, cut = intervals(time, column(block, CLOCKS[bench], path), vddd)
    records = []
    for start, end, read in periods:
        for comparator in COMPARATORS:
            record = {"comparator": comparator, "start": start, "losers": [], "dips": {}, "crossed": []}
            for output, stage in STAGES.items():
                signal = column(block, f"{prefix}xcmp{comparator}.{output}", path)
                if np.interp(read, time, signal) <= supply / 2:
                    continue
                stage_signal = column(block, f"{prefix}xcmp{comparator}.{stage}", path)
                record["losers"].append(output)
                record["dips"][output] = float(window(time, signal, start, end).min())
                if window(time, stage_signal, start, end).max() > supply / 2:
                    record["crossed"].append(output)
            records.append(record)
    return records, cut


def figures(stage_block, dip_blocks, bench, stage_path="stage", dip_path="dip", report=None):
    """The post's figures, in print order. Raises ValueError when a figure cannot be formed."""
    report = report or (lambda text: None)
    threshold = stage_threshold(stage_block, stage_path)
    records, cut = [], 0
    for number, block in enumerate(dip_blocks):
        found, skipped = decisions(block, bench, dip_path)
        for record in found:
            record["block"] = number
        records += found
        cut += skipped
    if not records:
        raise ValueError(f"{dip_path}: no complete clock high interval")
    if cut:
        report(f"{cut} clock high intervals cut off at a block's start or end were skipped")

    lowest = {}
    crossed = undecided = 0
    for record in records:
        where = f"block {record['block']}, comparator {record['comparator']}, clock at {1e9 * record['start']:.3f} ns"
        if len(record["losers"]) != 1:
            report(f"{where}: {len(record['losers'])} outputs high at the end")
        if not record["losers"]:
            undecided += 1
        for output, dip in record["dips"].items():
            key = (record["comparator"], output)
            lowest[key] = min(lowest.get(key, dip), dip)
        if record["crossed"]:
            crossed += 1
            report(f"{where}: stage output of {' and '.join(record['crossed'])} rose past half the supply")

    result = {"stage_threshold_v": threshold}
    for comparator in COMPARATORS:
        for output in STAGES:
            if (comparator, output) not in lowest:
                raise ValueError(f"{dip_path}: {output} of comparator {comparator} never lost a decision")
            result[f"dip_{comparator}_{output}_v"] = lowest[(comparator, output)]
    result["dip_min_v"] = min(lowest.values())
    result["dip_margin_mv"] = 1e3 * (result["dip_min_v"] - threshold)
    result["dip_crossings"] = crossed
    result["undecided_clocks"] = undecided
    result["decisions"] = len(records)
    return result


def main(argv):
    if len(argv) < 2 or argv[1] not in PREFIXES:
        print(f"usage: python3 -m begam.dip {{{','.join(PREFIXES)}}} [folder]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    stage_path = os.path.join(folder, "comparator_stage.txt")
    dip_path = os.path.join(folder, "comparator_dip.txt")

    def report(text):
        print(text, file=sys.stderr)

    try:
        stage_blocks = read_blocks(stage_path)
        if len(stage_blocks) != 1:
            raise ValueError(f"{stage_path}: {len(stage_blocks)} blocks, expected one")
        result = figures(stage_blocks[0], read_blocks(dip_path), bench, stage_path, dip_path, report)
    except (OSError, ValueError) as error:
        print(f"begam.dip: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
