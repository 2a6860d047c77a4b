# HELDA control logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/helda_macro_model.sv", "rtl/helda_ctrl.sv", "rtl/helda.sv"]
BENCHES = [
    ("helda_tb", "benches/logic/helda_tb.sv", "failures"),
    ("helda_reset_tb", "benches/logic/helda_reset_tb.sv", "reset_unknowns"),
]


class LogicError(Exception):
    pass


def parse_figure(text, name):
    """The one integer printed as 'name = N' in a simulation log."""
    values = []
    for line in text.splitlines():
        if line.split("=", 1)[0].strip() != name:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise LogicError(f"unparsed line for {name}: {line.strip()!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise LogicError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def find_tools():
    # take vvp from beside the iverilog on PATH, not an older one elsewhere
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise LogicError("iverilog not found on PATH")
    runner = Path(compiler).with_name("vvp")
    if not runner.is_file():
        raise LogicError(f"vvp not found beside {compiler}")
    version = subprocess.run([compiler, "-V"], capture_output=True, text=True)
    if not version.stdout:
        raise LogicError(f"{compiler} -V printed nothing")
    print(f"{compiler}: {version.stdout.splitlines()[0]}", flush=True)
    return compiler, str(runner)


def run_bench(compiler, runner, top, bench, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    sources = [str(ROOT / path) for path in SOURCES + [bench]]

    # compile
    print(f"compiling {top}", flush=True)
    built = subprocess.run([compiler, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top] + sources,
                           capture_output=True, text=True)
    sys.stdout.write(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicError(f"{top} failed to compile")

    # simulate, echoing the log as it runs
    print(f"running {top}", flush=True)
    lines = []
    with subprocess.Popen([runner, "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            lines.append(line)
    text = "".join(lines)
    log.write_text(text)
    if process.returncode != 0:
        raise LogicError(f"{top} ended with code {process.returncode}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        compiler, runner = find_tools()
        for top, bench, figure in BENCHES:
            text = run_bench(compiler, runner, top, bench, folder)
            parse_figure(text, figure)
    except LogicError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
