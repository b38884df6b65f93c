import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "haalf.limits.toml"

# The start-up settings of the sign-off runs. The kit's models need the HSPICE compatibility of
# ngspice, and print gives ten digits to the sweeps that read printed values back.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def model_header(corner_name, seed=None):
    """SKY130 model includes for one corner, for design sweeps run outside sign-off."""
    corner = corners()[corner_name]
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise FileNotFoundError(f"no SKY130 models under {combined}")
    process = corner["process"]
    rescap = "res_typical__cap_typical"
    if "res" in corner:
        rescap = f"res_{corner['res']}__cap_{corner['cap']}"
    fet = "tt" if process == "tt" else process
    lines = [
        f"* {corner_name}",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{fet}.spice",
        f".include {combined}/continuous/parameters_res_{corner.get('res', 'nom')}.spice",
        f".include {combined}/continuous/parameters_cap_{corner.get('cap', 'nom')}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def write_spice_init(folder):
    """ngspice start-up file for the decks of a folder that are run outside sign-off (by run_ngspice)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)


def run_ngspice(deck_path, timeout=600):
    """Runs one batch deck in its own folder; a failed run raises."""
    deck_path = Path(deck_path)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=deck_path.parent, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (deck_path.parent / (deck_path.stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {result.returncode})\n{log[-2000:]}")
    return log
