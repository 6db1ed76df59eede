import re
import sys
from dataclasses import dataclass
from pathlib import Path

REFERENCE = "_reference"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SOLVER = re.compile(r"^(?P<head>.*?)(?::|,) solver (?P<solver>.+)$")

# TOLERANCES
# bench, figure pattern, tolerance, whether relative; first match wins
TOLERANCES = (
    ("route", r"switch_time.*", 0.01, False),
    ("route", r"(delivered|depth).*", 0.02, False),
    ("esd.*", r"devices", 0, False),
    ("esd.*", r".*", 0.02, False),
    ("p1db", r".*", 0.1, False),
    ("idle", r".*", 0.01, True),
    ("sparam", r".*_db", 0.005, False),
    ("sparam", r"trim_code|.*_at_ghz", 0, False),
)
NOT_COMPARED = {"cpu_s"}

# LINES
# Every line a bench prints, once its solver is cut off, is one of these. v is the value held to
# the tolerance. The groups that begin with an underscore are printed and not compared: a zap's
# time, and the pair of a zap that is not the worst, which may pass between two terminal pairs
# a few millivolts apart. Every other group must agree.
ZAP = re.compile(rf"^zap (?P<name>\w+ \w+ \w+): (?P<v>{NUMBER}) V across (?P<_pair>.+) at (?P<_t>{NUMBER}) ns$")
WORST = re.compile(rf"^(?P<name>worst .+?): (?P<zap>\w+ \w+), (?P<pair>.+) at (?P<_t>{NUMBER}) ns$")
LINES = (
    re.compile(rf"^(?P<name>\w+) = (?P<v>{NUMBER})$"),
    ZAP,
    WORST,
    re.compile(rf"^state (?P<name>\d+ \(.+\)) current (?P<v>{NUMBER}) uA$"),
    re.compile(r"^(?P<name>diode .+)$"),
    re.compile(r"^(?P<name>(?:all-off isolation|rf\d|rfc|into_all_off|out_of_all_off|off)[: ].*)$"),
)


class CheckError(ValueError):
    pass


@dataclass
class Record:
    """One printed line: its name, the value held to a tolerance, the text that must agree, and
    what is printed beside them."""
    name: str
    value: float
    text: tuple
    shown: dict


def tolerance(bench, name):
    for pattern, figure, value, relative in TOLERANCES:
        if re.fullmatch(pattern, bench) and re.fullmatch(figure, name):
            return value, relative
    raise CheckError(f"{bench}: no tolerance for {name}")


def read(log):
    """The records of one command.log, the solvers it names, and its CPU seconds."""
    path = Path(log)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    records, solvers, cpu = {}, [], None
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        solver = SOLVER.match(line)
        if solver:
            solvers.append(solver["solver"])
            line = solver["head"]
            # a zap line carries its solver at its end; every other solver line stands alone
            if not (ZAP.match(line) or WORST.match(line)):
                continue
        for pattern in LINES:
            found = pattern.match(line)
            if found:
                break
        else:
            raise CheckError(f"{path}: unread line: {line}")
        groups = found.groupdict()
        if groups["name"] in NOT_COMPARED:
            cpu = float(groups["v"])
            continue
        if groups["name"] in records:
            raise CheckError(f"{path}: {groups['name']} printed twice")
        value = float(groups["v"]) if groups.get("v") is not None else None
        text = tuple(item for key, item in sorted(groups.items()) if key not in ("name", "v") and key[0] != "_")
        shown = {key[1:]: item for key, item in groups.items() if key[0] == "_"}
        records[groups["name"]] = Record(groups["name"], value, text, shown)
    if not records:
        raise CheckError(f"{path}: no figure")
    if cpu is None:
        raise CheckError(f"{path}: no cpu_s")
    return records, solvers, cpu


@dataclass
class Row:
    name: str
    signoff: object
    reference: object
    difference: float = None
    allowed: float = None
    verdict: str = "ok"


def tied(bench, name, ours, reference):
    """Whether a worst zap that differs from the reference's ties with it there: the SPDT's arms
    are mirror images, so rf1 and rf2 zaps agree to a millivolt and either may come out worst.
    The zap picked here must lie within the zap tolerance of the reference's worst, at its own
    level with the pair the reference printed for it, or for a rerun of the worst zap (tripled
    law, another card) at the level it was picked from."""
    level = re.fullmatch(r"worst (\w+) zap( on the .+)?", name)
    if not level:
        return False
    pair, zap = ours.text
    limit = tolerance(bench, name)[0] + 0.005       # zap lines print 10 mV
    for picked in (level[1], level[1].removesuffix("_wellx3")):
        line, worst = reference.get(f"{zap} {picked}"), reference.get(f"vmax_{picked}_v")
        if line is None or worst is None:
            continue
        rerun = picked != level[1] or level[2] is not None
        if abs(line.value - worst.value) <= limit and (rerun or line.shown["pair"] == pair):
            return True
    return False


def compare(bench, signoff, reference):
    """Rows of one bench at one corner; a record missing on either side, or whose text differs,
    is a miss."""
    rows = []
    for name in list(reference) + [name for name in signoff if name not in reference]:
        if name not in signoff or name not in reference:
            rows.append(Row(name, "printed" if name in signoff else "-",
                            "printed" if name in reference else "-", verdict="missing"))
            continue
        ours, theirs = signoff[name], reference[name]
        if ours.text != theirs.text:
            verdict = "tie" if tied(bench, name, ours, reference) else "differs"
            rows.append(Row(name, " ".join(ours.text), " ".join(theirs.text), verdict=verdict))
            continue
        if ours.value is None:
            continue
        limit, relative = tolerance(bench, name)
        allowed = limit * abs(theirs.value) if relative else limit
        difference = ours.value - theirs.value
        # the logs print rounded values, so a difference of exactly the tolerance passes
        inside = abs(difference) <= allowed * (1 + 1e-9) + 1e-12
        rows.append(Row(name, ours.value, theirs.value, difference, allowed, "ok" if inside else "outside"))
    return rows


def cases(folders):
    """(product, bench, corner, sign-off log, reference log) of every reference run under
    folders, each a signoff sim output in a folder named after its configuration."""
    found = []
    for folder in folders:
        folder = Path(folder)
        spec = folder / "spec"
        if not spec.is_dir():
            raise CheckError(f"{folder}: no spec folder; run make solver-check")
        for reference in sorted(spec.glob(f"*{REFERENCE}")):
            bench = reference.name[:-len(REFERENCE)]
            for corner in sorted(path.name for path in reference.iterdir() if path.is_dir()):
                found.append((folder.parent.name, bench, corner, spec / bench / corner / "command.log",
                              reference / corner / "command.log"))
    if not found:
        raise CheckError(f"no reference run under {', '.join(str(folder) for folder in folders)}")
    return found


def main(folders):
    failed = False
    print(f"{'product':<11} {'bench':<8} {'corner':<10} {'figure':<30} {'sign-off':>10} {'reference':>10} "
          f"{'diff':>9} {'allowed':>8}  verdict")
    summary = []
    for product, bench, corner, ours, theirs in cases(folders):
        signoff, signoff_solvers, signoff_cpu = read(ours)
        reference, reference_solvers, reference_cpu = read(theirs)
        retried = [solver for solver in signoff_solvers + reference_solvers if "retried" in solver]
        worst = 0.0
        for row in compare(bench, signoff, reference):
            failed |= row.verdict not in ("ok", "tie")
            if row.difference is None:
                print(f"{product:<11} {bench:<8} {corner:<10} {row.name:<30} {row.signoff:>10} "
                      f"{row.reference:>10} {'':>9} {'':>8}  {row.verdict}")
                continue
            if row.allowed:
                worst = max(worst, abs(row.difference) / row.allowed)
            print(f"{product:<11} {bench:<8} {corner:<10} {row.name:<30} {row.signoff:>10.5g} "
                  f"{row.reference:>10.5g} {row.difference:>+9.3g} {row.allowed:>8.3g}  {row.verdict}")
        if retried:
            failed = True
            print(f"{product:<11} {bench:<8} {corner:<10} retried, so no validation: {retried[0]}")
        summary.append((product, bench, corner, worst, signoff_cpu, reference_cpu, bool(retried)))

    print()
    print(f"{'product':<11} {'bench':<8} {'corner':<10} {'worst diff/allowed':>18} {'cpu_s':>8} "
          f"{'reference cpu_s':>15} {'ratio':>6}  retried")
    for product, bench, corner, worst, mine, other, retried in summary:
        ratio = f"{mine / other:.2f}" if other else "-"
        print(f"{product:<11} {bench:<8} {corner:<10} {worst:>18.2f} {mine:>8.1f} {other:>15.1f} {ratio:>6}  "
              f"{'yes' if retried else 'no'}")
    print("solver check: " + ("FAIL" if failed else "every figure within its tolerance, no run retried"))
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m doors.solver_check FOLDER [FOLDER ...]")
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as err:
        sys.exit(f"solver check: {err}")
