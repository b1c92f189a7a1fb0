"""The README's CPU table from a CI log: ngspice analysis seconds summed by bench.

    python3 scripts/cpu_table.py ci.log

.ci/run ends by listing each ngspice run as 'CONFIG/BENCH/RUN[/DECK] SECONDS' (or 'no transient
time printed' for the .noise and .dc decks inside the model's command benches). This sums them by
bench, gives the seconds of the longest signoff run (a command bench's run is its folder, with
all the decks in it) and the total in CPU minutes, as a Markdown table.
"""

import collections
import re
import sys

HEADING = "== ngspice analysis CPU time per bench run (s)"
NO_TIME = "no transient time printed"


def parse(text):
    """Each listed run as (config, bench, run, seconds or None)."""
    if HEADING not in text:
        raise ValueError("the log has no list of ngspice analysis times")
    runs = []
    for line in text.split(HEADING, 1)[1].splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"([^/\s]+)/([^/\s]+)/(\S+) (\S+|" + NO_TIME + ")", line)
        if not match:
            if runs:
                break  # the list has ended
            raise ValueError(f"unparsed line in the list of analysis times: {line!r}")
        config, bench, path, seconds = match.groups()
        run = path.split("/")[0]
        runs.append((config, bench, run, None if seconds == NO_TIME else float(seconds)))
    if not runs:
        raise ValueError("the list of analysis times is empty")
    return runs


def table(runs):
    by_bench = collections.defaultdict(list)
    by_run = collections.defaultdict(float)
    for config, bench, run, seconds in runs:
        if seconds is not None:
            by_bench[(config, bench)].append(seconds)
            by_run[(config, bench, run)] += seconds
    lines = ["| Bench | Decks with a transient | Seconds a deck | Longest run (s) | CPU minutes |",
             "|---|---|---|---|---|"]
    total = 0.0
    for (config, bench), seconds in sorted(by_bench.items(), key=lambda item: -sum(item[1])):
        longest = max(value for key, value in by_run.items() if key[:2] == (config, bench))
        minutes = sum(seconds) / 60
        total += minutes
        name = bench if config == "begam" else f"{config}: {bench}"
        span = f"{min(seconds):.0f}" if round(min(seconds)) == round(max(seconds)) \
            else f"{min(seconds):.0f} to {max(seconds):.0f}"
        lines.append(f"| {name} | {len(seconds)} | {span} | {longest:.0f} | {minutes:.1f} |")
    lines.append(f"| total | | | | {total:.1f} |")
    worst = max(by_run.items(), key=lambda item: item[1])
    lines.append("")
    lines.append(f"Longest run: {'/'.join(worst[0])}, {worst[1]:.0f} s ({worst[1] / 60:.1f} CPU minutes).")
    return "\n".join(lines), total, worst


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 scripts/cpu_table.py CI_LOG")
    with open(argv[1]) as handle:
        runs = parse(handle.read())
    text, _, _ = table(runs)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
