import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import devices
from .corners import kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tables"
PLOT = ROOT / "doc" / "gmid.png"
GENERATOR = "written by `make tables` (kunline/tables.py), do not edit"

# SWEEP
WIDTH = 16e-6
FINGERS = 4
FREQUENCY = 1e9
LENGTHS = (0.13e-6, 0.26e-6, 0.5e-6)
VGS = tuple(round(0.025 * step, 3) for step in range(49))  # 0 to 1.2 V
VDS = tuple(round(0.1 * step, 1) for step in range(1, 13))  # 0.1 to 1.2 V
PLOT_LENGTH = 0.13e-6
PLOT_VDS = 0.6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(RuntimeError):
    pass


# DECK
def deck(device, corner, temperature, length, vds_values, vgs_values):
    sign = -1 if device.endswith("pmos") else 1
    geometry = f"w={WIDTH * 1e6:g}u l={length * 1e6:g}u ng={FINGERS}"
    vds_list = " ".join(f"{sign * value:g}" for value in vds_values)
    vgs_list = " ".join(f"{sign * value:g}" for value in vgs_values)
    probe = f"@n.xgate.n{device}"
    return f"""* gm/ID sweep of {device} at mos_{corner}, {temperature} C, L = {length * 1e6:g} um
.lib cornerMOSlv.lib mos_{corner}
.temp {temperature}

* GATE-DRIVEN COPY
vg1 g1 0 dc 0 ac 1
vd1 d1 0 dc 0
xgate d1 g1 0 0 {device} {geometry}

* DRAIN-DRIVEN COPY
vg2 g2 0 dc 0
vd2 d2 0 dc 0 ac 1
xdrain d2 g2 0 0 {device} {geometry}

.control
set num_threads=1
set numdgt=12
foreach vds {vds_list}
  foreach vgs {vgs_list}
    alter vd1 dc = $vds
    alter vd2 dc = $vds
    alter vg1 dc = $vgs
    alter vg2 dc = $vgs
    ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
    let id = abs({probe}[ids])
    let gm = {probe}[gm]
    let gds = {probe}[gds]
    let vdsat = abs({probe}[vdss])
    let y11 = -i(vg1)
    let y12 = -i(vg2)
    let y22 = -i(vd2)
    echo point $vds $vgs
    print id gm gds vdsat y11 y12 y22
    destroy all
  end
end
.endc
.end
"""


# RUN
def run(folder, text):
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on this machine")
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"the IHP SG13G2 kit has no {spiceinit}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "sweep.sp").write_text(text)

    # The machine's own PDK names another kit, so both variables are set here.
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent), OMP_NUM_THREADS="1")
    # ngspice writes its progress to stderr, kept apart so that it cannot split a value line.
    with open(folder / "sweep.log", "w") as log, open(folder / "sweep.err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=errors)
    output = (folder / "sweep.log").read_text(errors="replace")
    messages = (folder / "sweep.err").read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"ngspice failed with status {result.returncode} in {folder}:\n{output[-1000:]}{messages[-1000:]}")
    return output, messages


def parse(output, messages, folder, expected):
    """Points of one run's log, as dicts of DC figures and complex Y-parameters."""
    for line in (messages + output).splitlines():
        if re.match(r"\s*(error|.*aborted|.*no such)", line, re.I):
            raise SweepError(f"ngspice reported '{line.strip()}' in {folder}")
    points = []
    for line in output.splitlines():
        if line.startswith("point "):
            fields = line.split()
            if len(fields) != 3:
                raise SweepError(f"unparsed line '{line}' in {folder}")
            points.append({"vds": abs(float(fields[1])), "vgs": abs(float(fields[2]))})
            continue
        match = re.fullmatch(rf"(id|gm|gds|vdsat|y11|y12|y22) = ({NUMBER})(?:,\s*({NUMBER}))?\s*", line)
        if match:
            if not points:
                raise SweepError(f"value before the first point in {folder}")
            name, real, imaginary = match.groups()
            points[-1][name] = complex(float(real), float(imaginary)) if imaginary else float(real)
    names = {"id", "gm", "gds", "vdsat", "y11", "y12", "y22"}
    if len(points) != expected:
        raise SweepError(f"ngspice gave {len(points)} points in {folder}, expected {expected}")
    for point in points:
        if names - point.keys():
            raise SweepError(f"ngspice gave no {', '.join(sorted(names - point.keys()))} at "
                             f"VDS = {point['vds']:g} V, VGS = {point['vgs']:g} V in {folder}")
    return points


def sweep(device, corner, temperature, length, vds_values, vgs_values, folder):
    """Rows in devices.COLUMNS order, per um of width, for one device, corner and length."""
    text = deck(device, corner, temperature, length, vds_values, vgs_values)
    points = parse(*run(folder, text), folder, len(vds_values) * len(vgs_values))
    # The PSP operating-point capacitances leave out overlap and fringe and read about 3.5 times
    # low, so every capacitance comes from the AC admittances.
    omega = 2 * math.pi * FREQUENCY
    width_um = WIDTH * 1e6
    rows = []
    for point in points:
        cgg = point["y11"].imag / omega
        cgd = -point["y12"].imag / omega
        cds = point["y22"].imag / omega - cgd
        ri = (1 / point["y11"]).real
        rows.append((
            length * 1e6, point["vds"], point["vgs"],
            point["id"] / width_um, point["gm"] / width_um, point["gds"] / width_um,
            (cgg - cgd) / width_um, cgd / width_um, cds / width_um, ri * width_um, point["vdsat"],
        ))
    return rows


# TABLE FILES
def write(path, device, corner, temperature, rows):
    lines = [
        f"# {GENERATOR}",
        f"# device = {device}",
        f"# corner = mos_{corner}",
        f"# temperature = {temperature}",
        f"# width = {WIDTH:g}",
        f"# fingers = {FINGERS}",
        f"# frequency = {FREQUENCY:g}",
        f"# {device} from cornerMOSlv.lib (PSP 103.6 OSDI, rfmode 0) in ngspice, source and bulk grounded,",
        f"# {WIDTH * 1e6:g} um wide in {FINGERS} fingers of {WIDTH * 1e6 / FINGERS:g} um. Voltages are magnitudes. id, gm, gds",
        "# and the capacitances are per um of width, ri is in ohm um. id, gm and gds come from the",
        f"# operating point, the rest from Y-parameters at f = {FREQUENCY / 1e9:g} GHz with omega = 2 pi f:",
        "# cgs = Im(Y11 + Y12)/omega, cgd = -Im Y12/omega, cds = Im(Y22 + Y12)/omega, ri = Re(1/Y11).",
        "# vdsat is the model's own saturation voltage (vdss) at the operating point, in V.",
        ",".join(devices.COLUMNS),
    ]
    for row in rows:
        lines.append(",".join([f"{value:g}" for value in row[:3]] + [f"{value:.6e}" for value in row[3:]]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# PLOT
def plot(folder, output):
    """doc/gmid.png, drawn by `make tables` from the tables just written."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 6), sharex=True)
    for row, device in enumerate(devices.DEVICES):
        for corner, temperature in devices.CORNERS:
            data = devices.table(device, corner, temperature, folder)
            length_index = int(abs(data.lengths - PLOT_LENGTH * 1e6).argmin())
            vds_index = int(abs(data.vds - PLOT_VDS).argmin())
            indices = data.branch(length_index, vds_index)
            gm_id = data.gm_id[length_index, vds_index, indices]
            density = data.values["id"][length_index, vds_index, indices]
            cgg = (data.values["cgs"] + data.values["cgd"])[length_index, vds_index, indices]
            ft = gm_id * density / (2 * math.pi * cgg)
            label = f"{corner} {temperature} °C"
            axes[row, 0].semilogy(gm_id, density * 1e6, label=label)
            axes[row, 1].plot(gm_id, ft / 1e9, label=label)
        axes[row, 0].set_ylabel(f"{device}\nID/W (µA/µm)")
        axes[row, 1].set_ylabel("fT (GHz)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("gm/ID (1/V)")
    axes[0, 1].legend(fontsize=7)
    figure.suptitle(f"L = {PLOT_LENGTH * 1e6:g} µm, |VDS| = {PLOT_VDS:g} V", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80, metadata={"Software": None})
    pyplot.close(figure)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunline.tables",
                                     description="sweep sg13_lv_nmos and sg13_lv_pmos into gm/ID tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--output", type=Path, default=devices.DATA)
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--build", type=Path, default=BUILD)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    runs = [(device, corner, temperature, length)
            for device in devices.DEVICES for corner, temperature in devices.CORNERS for length in LENGTHS]

    def one(job):
        device, corner, temperature, length = job
        folder = arguments.build / f"{device}_{corner}_{devices.temperature_tag(temperature)}_l{length * 1e9:.0f}n"
        return sweep(device, corner, temperature, length, VDS, VGS, folder)

    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = dict(zip(runs, pool.map(one, runs)))
        for device in devices.DEVICES:
            for corner, temperature in devices.CORNERS:
                rows = [row for length in LENGTHS for row in results[device, corner, temperature, length]]
                write(devices.table_path(device, corner, temperature, arguments.output),
                      device, corner, temperature, rows)
        plot(arguments.output, arguments.plot)
    except (SweepError, devices.TableError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(runs)} ngspice runs on {arguments.jobs} jobs in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
