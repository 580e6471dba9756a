import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/thabu.toml")
CROSSING_CONFIG = Path("build/crossings/crossings.toml")
BENCHES = ("function", "settle", "gain", "loop", "psrr", "headroom")

# CROSSINGS
# Ends of the specification's ranges that no corner of the configuration joins
CROSSINGS = (
    ("ss_hot_1v62", "ss", 1.62, 85, "high"),
    ("ff_cold_1v98", "ff", 1.98, -40, "low"),
    ("ff_cold_1v62", "ff", 1.62, -40, "low"),
    ("tt_rc_high", "tt", 1.8, 27, "high"),
    ("tt_rc_low", "tt", 1.8, 27, "low"),
    ("ss_cold_rc_low", "ss", 1.62, -40, "low"),
    ("ff_hot_rc_high", "ff", 1.98, 85, "high"),
)


def corner_table(name, process, vdd, temp, passives):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\n')


def write_config():
    text = CONFIG.read_text()
    if "[library]" not in text:
        raise SystemExit(f"crossings: no [library] table in {CONFIG}")
    corners = "\n".join(corner_table(*crossing) for crossing in CROSSINGS)
    CROSSING_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CROSSING_CONFIG.write_text(text.replace("[library]", corners + "\n[library]", 1))


def run_bench(bench):
    lines = []
    ok = True
    for name, *_ in CROSSINGS:
        result = subprocess.run(["signoff", "sim", str(CROSSING_CONFIG), bench, "--corner", name],
                                capture_output=True, text=True)
        lines.append(f"$ signoff sim {CROSSING_CONFIG} {bench} --corner {name}  (exit {result.returncode})")
        lines.extend(result.stdout.rstrip().splitlines())
        lines.extend(result.stderr.rstrip().splitlines())
        if result.returncode != 0:
            lines.append(f"crossings: signoff sim failed for {bench} at {name}")
            ok = False
    return lines, ok


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0]) if argv else Path("doc/crossings.txt")
    write_config()
    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        results = list(pool.map(run_bench, BENCHES))

    header = ["Written by make crossings: signoff sim at each crossing, on the macro extracted",
              "from build/layout, every row of each bench printed as signoff judged it.", ""]
    body = [line for lines, _ in results for line in lines + [""]]
    target.write_text("\n".join(header + body))
    print(f"wrote {target}")
    return 0 if all(ok for _, ok in results) else 1


if __name__ == "__main__":
    sys.exit(main())
