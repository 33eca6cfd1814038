import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def run_bench(deck, stand_in, folder, params=None, models=False, prints=True):
    """Run a bench deck on a stand-in for its cell and return its printed figures.

    The deck's own includes are dropped, as sign-off drops them, and the
    stand-in's subcircuit takes the cell's place.
    """
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    body = [line for line in body if not line.lower().startswith((".include", ".lib"))]
    head = [title]
    if models:
        head += model_section("tt")
    for name, value in (params or {}).items():
        head.append(f".param {name}={value}")
    head += Path(stand_in).read_text().splitlines()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text("\n".join(head + body) + "\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    if result.returncode or re.search(r"^\s*error", output, re.I | re.M):
        raise SimulationError(f"ngspice failed on {deck}:\n{output[-2000:]}")
    figures = printed(result.stdout)
    if prints and not figures:
        raise SimulationError(f"{deck} printed no figure:\n{output[-2000:]}")
    return figures


def model_section(corner):
    """The lines of one corner's section of the kit's library, its includes made absolute.

    A .lib line makes ngspice read the files of every section, about 6 s a run,
    so a bench takes the section's own lines instead.
    """
    lines = MODELS.read_text().splitlines()
    try:
        start = lines.index(f".lib {corner}")
        end = lines.index(f".endl {corner}", start)
    except ValueError:
        raise SimulationError(f"{MODELS} has no section {corner}") from None
    section = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words[:1] == [".include"]:
            line = f".include {MODELS.parent / words[1]}"
        section.append(line)
    return section


def run_post(script, folder, vdd=1.8, arguments=(), changes=None):
    """Run a bench's post script on the files in folder, as sign-off does.

    The variables named in changes take the values given, or are removed where the value is None.
    """
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    for name, value in (changes or {}).items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, str(ROOT / script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(text):
    """The figures printed as name = number."""
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}
