# BIASGEN mismatch bench

import csv
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .spice import MeasurementError, run_ngspice
from .study import BENCH_TABLE, bench_entries, text_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rx250.sp"
SWINGS = ("s085", "s065")
LOADS = ("10f", "65f")
SAMPLES = 200
LOWEST = 5
FIGURES = ("errors", "tpd_ps", "dcd_pct")

# rx250.sp saves the supply current of the 10 fF receivers only, so the sample check compares those
CHECKED_LOAD = "10f"
CHECK_TOLERANCE = 1e-3

MOS_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+)\s*$", re.IGNORECASE)
SEED_OPTION = re.compile(r"^\.options?\s+seed\s*=", re.IGNORECASE)


@dataclass(frozen=True)
class Sample:
    seed: int
    tails: dict


# deck text

def mismatch_header(header, seed):
    """Turn signoff's corner header into the same corner on the kit's mismatch sections, with its own seed."""
    lines, sections, seeded = [], 0, False
    for line in header.splitlines():
        match = MOS_LIBRARY.match(line.strip())
        if match:
            if match.group(2).lower().endswith("_mismatch"):
                raise MeasurementError(f"the header already loads {match.group(2)}")
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            sections += 1
        elif SEED_OPTION.match(line.strip()):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not sections:
        raise MeasurementError("the header loads no MOS section of cornerMOSlv.lib or cornerMOShv.lib")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def split_deck(text):
    """The title, the circuit lines and the control block of a bench deck."""
    lines = text.splitlines()
    if not lines:
        raise MeasurementError("the bench deck is empty")
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError("the bench deck needs exactly one .control block")
    return lines[0], lines[1:starts[0]], lines[starts[0]:ends[0]]


def tail_control():
    lines = [".control", "op"]
    for swing in SWINGS:
        for load in LOADS:
            lines.append(f"let tail = -i(vdd_{swing}_{load}) * 1e6")
            lines.append(f'echo "tail_{swing}_{load} = $&tail"')
    return lines


def check_lines():
    lines = []
    for swing in SWINGS:
        lines.append(f"let start = -i(vdd_{swing}_{CHECKED_LOAD})[0] * 1e6")
        lines.append(f'echo "start_{swing}_{CHECKED_LOAD} = $&start"')
    return lines


def assemble(title, header, netlist, circuit, control):
    return "\n".join([title, header, f".include {netlist}", *circuit, *control, ".endc", ".end"]) + "\n"


# ngspice output

def read_tails(seed, text):
    found = text_figures(text)
    tails = {}
    for swing in SWINGS:
        for load in LOADS:
            name = f"tail_{swing}_{load}"
            if name not in found:
                raise MeasurementError(f"seed {seed}: the operating point printed no {name}")
            if not found[name] > 0:
                raise MeasurementError(f"seed {seed}: {name} is {found[name]} uA, not a current into the receiver")
            tails[(swing, load)] = found[name]
    return Sample(seed, tails)


def check_sample(sample, found):
    """The run of the whole bench must start from the operating point of the same sample."""
    for swing in SWINGS:
        name = f"start_{swing}_{CHECKED_LOAD}"
        if name not in found:
            raise MeasurementError(f"seed {sample.seed}: the bench run printed no {name}")
        expected = sample.tails[(swing, CHECKED_LOAD)]
        if abs(found[name] - expected) > CHECK_TOLERANCE * expected:
            raise MeasurementError(f"seed {sample.seed}: the bench run starts at {found[name]} uA on {swing}, "
                                   f"the operating point gave {expected} uA, so the two runs drew different samples")


# statistics

def lowest_tail(sample, swing):
    return min(sample.tails[(swing, load)] for load in LOADS)


def spread(samples, swing):
    """Mean, standard deviation and lowest of every judged receiver's tail on one swing."""
    values = [sample.tails[(swing, load)] for sample in samples for load in LOADS]
    if len(values) < 2:
        raise MeasurementError("a spread needs at least two tails")
    return statistics.mean(values), statistics.stdev(values), min(values)


def lowest_samples(samples, swing, count=LOWEST):
    """The samples whose lower receiver tail is smallest, lowest first; equal tails go by seed."""
    if len(samples) < count:
        raise MeasurementError(f"{len(samples)} samples hold fewer than {count}")
    return sorted(samples, key=lambda sample: (lowest_tail(sample, swing), sample.seed))[:count]


def worst(results, swing):
    """The most errors, the longest delay and the duty-cycle error of largest magnitude over the judged runs.

    A delay or duty-cycle error that some run did not print is left out, so that its row is not measured.
    """
    if not results:
        raise MeasurementError("no bench run to judge")
    names = {figure: f"rxbuf_en_{swing}_{figure}" for figure in FIGURES}
    missing = [seed for seed, found in results.items() if names["errors"] not in found]
    if missing:
        raise MeasurementError(f"seeds {missing} printed no {names['errors']}")
    out = {"errors": max(found[names["errors"]] for found in results.values())}
    if all(names["tpd_ps"] in found for found in results.values()):
        out["tpd_ps"] = max(found[names["tpd_ps"]] for found in results.values())
    if all(names["dcd_pct"] in found for found in results.values()):
        values = [found[names["dcd_pct"]] for found in results.values()]
        out["dcd_pct"] = max(values, key=abs)
    return out


def may_fail(bench="rx250", path=BENCH_TABLE):
    try:
        entry = next((entry for entry in bench_entries(path) if entry["name"] == bench), None)
    except MeasurementError as error:
        raise MeasurementError(f"{path} has no bench {bench}: {error}") from None
    if entry is None:
        raise MeasurementError(f"{path} has no bench {bench}")
    return tuple(entry.get("may_fail", ()))


# runs

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def progress(message):
    print(f"biasgen_mismatch: {message}", file=sys.stderr, flush=True)


def run(folder, header, netlist, deck_text, count=SAMPLES, lowest=LOWEST):
    title, circuit, control = split_deck(deck_text)
    allowed = may_fail()
    seconds = []

    def tail(seed):
        deck = assemble(title, mismatch_header(header, seed), netlist, circuit, tail_control())
        result = run_ngspice(folder / "tail" / f"seed_{seed}", deck)
        seconds.append(result.processor_seconds)
        return read_tails(seed, result.text)

    # Draw every sample's tails
    progress(f"{count} operating points on {workers()} workers")
    with ThreadPoolExecutor(workers()) as pool:
        samples = list(pool.map(tail, range(1, count + 1)))

    # Run the whole bench on the lowest samples of each swing
    chosen = {swing: lowest_samples(samples, swing, lowest) for swing in SWINGS}
    seeds = sorted({sample.seed for picked in chosen.values() for sample in picked})
    by_seed = {sample.seed: sample for sample in samples}
    progress(f"bench runs on seeds {seeds}")

    def judge(seed):
        deck = assemble(title, mismatch_header(header, seed), netlist, circuit, control[:] + check_lines())
        result = run_ngspice(folder / "bench" / f"seed_{seed}", deck, allowed=allowed)
        seconds.append(result.processor_seconds)
        found = text_figures(result.text)
        check_sample(by_seed[seed], found)
        return seed, found

    with ThreadPoolExecutor(workers()) as pool:
        results = dict(pool.map(judge, seeds))
    progress(f"{sum(seconds) / 60:.1f} processor-minutes in {len(seconds)} runs")
    return samples, chosen, results


def write_samples(path, samples, chosen, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed"] + [f"tail_{swing}_{load}_ua" for swing in SWINGS for load in LOADS]
                        + [f"{swing}_{figure}" for swing in SWINGS for figure in FIGURES])
        for sample in samples:
            row = [sample.seed] + [f"{sample.tails[(swing, load)]:.4f}" for swing in SWINGS for load in LOADS]
            for swing in SWINGS:
                judged = any(picked.seed == sample.seed for picked in chosen[swing])
                found = results.get(sample.seed, {})
                row += [found.get(f"rxbuf_en_{swing}_{figure}", "") if judged else "" for figure in FIGURES]
            writer.writerow(row)


def report(samples, chosen, results):
    lines = []
    for swing in SWINGS:
        mean, deviation, least = spread(samples, swing)
        lines += [f"biasgen_tail_mean_ua_{swing} = {mean:.4g}",
                  f"biasgen_tail_sd_ua_{swing} = {deviation:.4g}",
                  f"biasgen_tail_lowest_ua_{swing} = {least:.4g}"]
        judged = {sample.seed: results[sample.seed] for sample in chosen[swing]}
        for figure, value in worst(judged, swing).items():
            lines.append(f"RXBUF_EN_{swing}_{figure} = {value:.6g}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except (KeyError, FileNotFoundError) as error:
        print(f"biasgen_mismatch: needs signoff's SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})", file=sys.stderr)
        return 1
    try:
        samples, chosen, results = run(folder, header, netlist, DECK.read_text())
        write_samples(folder / "samples.csv", samples, chosen, results)
        lines = report(samples, chosen, results)
    except (MeasurementError, OSError) as error:
        print(f"biasgen_mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
