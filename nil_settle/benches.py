import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nil_settle import kit

CONFIGURATION = Path("signoff/fdda.toml")
CHECK_CONFIGURATION = Path("build/benches/long.toml")


@dataclass(frozen=True)
class Agreement:
    """How near a short bench's figure must come to its long form's."""

    figure: str
    unit: str
    percent: float = 0.0
    absolute: float = 0.0

    def allowed(self, long_value):
        return max(abs(long_value) * self.percent / 100, self.absolute)

    def agrees(self, short_value, long_value):
        if not (math.isfinite(short_value) and math.isfinite(long_value)):
            return False
        return abs(short_value - long_value) <= self.allowed(long_value)


@dataclass(frozen=True)
class Pair:
    short: str
    long: str
    agreements: tuple
    shown: tuple = ()


# SHORT AND LONG BENCHES
# Each short bench of the sign-off and its long form, with the agreement that
# the short one must keep. The shown figures are printed beside them and gate
# nothing.
PAIRS = (
    Pair("settle", "settle_long",
         (Agreement("error_uv", "uV", percent=5, absolute=5),),
         ("t_settle_ns", "sr_fall_vus")),
    Pair("settle", "settle_forty",
         (Agreement("error_uv", "uV", percent=5, absolute=5),),
         ("t_settle_ns", "sr_fall_vus")),
    Pair("loop", "loop_long",
         (Agreement("pm_deg", "deg", absolute=0.5),),
         ("ugf_mhz", "gain_db")),
    Pair("cmfb", "cmfb_long",
         (Agreement("pm_deg", "deg", absolute=0.5),),
         ("ugf_mhz", "inner_db")),
    Pair("powerup", "powerup_long",
         (Agreement("cm_err_mv", "mV", percent=5, absolute=1),),
         ()),
)


class BenchError(Exception):
    pass


# PRINTED FIGURES
def figures(output, bench, corner):
    """The figures that signoff sim prints for one bench at one corner."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", re.M)
    match = pattern.search(output)
    if not match:
        raise BenchError(f"signoff sim printed no figures of {bench} at {corner}")
    # A name that the deck printed more than once comes as its range, low..high.
    found = {}
    for item in match.group(1).split(", "):
        name, separator, value = item.partition("=")
        try:
            if not separator:
                raise ValueError
            found[name.strip()] = tuple(map(float, value.split(".."))) if ".." in value else float(value)
        except ValueError:
            raise BenchError(f"{bench} at {corner}: cannot read the figure '{item}'") from None
    return found


def compare(pair, short, long):
    """Rows of (figure, unit, short, long, allowed or None, agrees or None) for one corner."""
    rows = []
    for agreement in pair.agreements:
        for name, values in (("short", short), ("long", long)):
            if agreement.figure not in values:
                raise BenchError(f"the {name} form of {pair.short} printed no {agreement.figure}")
        short_value, long_value = short[agreement.figure], long[agreement.figure]
        if isinstance(short_value, tuple) or isinstance(long_value, tuple):
            raise BenchError(f"{pair.short} printed {agreement.figure} more than once")
        rows.append((agreement.figure, agreement.unit, short_value, long_value,
                     agreement.allowed(long_value), agreement.agrees(short_value, long_value)))
    for figure in pair.shown:
        if isinstance(short.get(figure), float) and isinstance(long.get(figure), float):
            rows.append((figure, "", short[figure], long[figure], None, None))
    return rows


# RUNS
def configuration(pairs, base=CONFIGURATION):
    """The sign-off's configuration with the long forms added as benches of their own."""
    try:
        text = Path(base).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {base}: {error}") from error
    lines = [text.rstrip(), "", "# LONG FORMS", "# Added by nil_settle.benches for the check of the short benches."]
    for pair in pairs:
        lines += ["", "[[bench]]", f'name = "{pair.long}"', f'deck = "build/benches/{pair.long}.spice"']
    return "\n".join(lines) + "\n"


def simulate(bench, corners, configuration, jobs, folder):
    """Figures of one bench by corner, from one signoff sim run in a folder of its own."""
    command = ["signoff", "sim", str(configuration), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(folder / bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise BenchError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return {corner: figures(done.stdout, bench, corner) for corner in corners}


def table(results):
    lines = [f"{'bench':8s} {'long form':13s} {'corner':8s} {'figure':12s} {'short':>12s} {'long':>12s} {'allowed':>10s}  verdict"]
    for bench, long_form, corner, rows in results:
        for figure, unit, short, long, allowed, agrees in rows:
            verdict = "" if agrees is None else ("agrees" if agrees else "DIFFERS")
            bound = "" if allowed is None else f"{allowed:.4g}"
            lines.append(f"{bench:8s} {long_form:13s} {corner:8s} {figure:12s} {short:12.6g} {long:12.6g} {bound:>10s}  "
                         f"{verdict} {unit}".rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nil_settle.benches",
        description="Run each short bench of the sign-off and its long form on the extracted block, and compare their figures.")
    parser.add_argument("--corner", action="append", help="corner of the specification (repeat; default every corner)")
    parser.add_argument("--bench", action="append", help="short bench to check (repeat; default every pair)")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim run (default 2)")
    arguments = parser.parse_args(argv)

    try:
        corners = arguments.corner or [corner.name for corner in kit.corners()]
        pairs = [pair for pair in PAIRS if not arguments.bench or pair.short in arguments.bench]
        unknown = set(arguments.bench or ()) - {pair.short for pair in PAIRS}
        if unknown:
            raise BenchError(f"no short bench {', '.join(sorted(unknown))}")
        CHECK_CONFIGURATION.parent.mkdir(parents=True, exist_ok=True)
        CHECK_CONFIGURATION.write_text(configuration(PAIRS))
        jobs = max(1, arguments.jobs)
        folder = CHECK_CONFIGURATION.parent / "check"
        results, shorts = [], {}
        for pair in pairs:
            if pair.short not in shorts:
                shorts[pair.short] = simulate(pair.short, corners, CHECK_CONFIGURATION, jobs, folder)
            short = shorts[pair.short]
            long = simulate(pair.long, corners, CHECK_CONFIGURATION, jobs, folder)
            results += [(pair.short, pair.long, corner, compare(pair, short[corner], long[corner])) for corner in corners]
    except (BenchError, kit.KitError) as error:
        print(f"nil_settle.benches: {error}", file=sys.stderr)
        return 2
    print(table(results))
    return 0 if all(agrees is not False for *_, rows in results for *_, agrees in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
