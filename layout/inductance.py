import argparse
import concurrent.futures
import contextlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from path_digest import geometry_digest

FREQUENCIES = (42e9, 126e9)
PORT_OHMS = 50.0
PORT_LAYER = 200  # port n is drawn on layer 200 + n
PORT_THICKNESS = 0.5  # um, most that a port polygon may measure across its sheet
CARRIERS = (None, "L_d", "L_b", "L_e")
COLUMNS = ("path", "carried_by", "geometry", "l42_ph", "r42_ohm", "l126_ph", "r126_ohm")
TITLE = "# written by make inductance (layout/inductance.py)"

# MODEL SETTINGS
STACK = "SG13G2_FEM_200um.xml"
STACK_OVERRIDES = {"total_thickness": 50, "air_thickness": 50}  # the plane shields the substrate
MARGIN = 20.0  # um of dielectric and air beyond the drawing
REFINED_CELL = 1.0  # um, mesh size at the conductors
MESH_MAX = 30.0  # um
ORDER = 2
CONDUCTOR_MODEL = "solve_inside_skin"  # metals meshed as volumes with skin layers, so thin planes carry R
LARGE_PATH = 60  # boxes beyond which a path's model needs several GB


class SolveError(Exception):
    pass


# INPUT
def read_paths(file):
    try:
        document = json.loads(Path(file).read_text())
    except (OSError, ValueError) as error:
        raise SolveError(f"{file}: {error}") from error
    if not isinstance(document, dict) or document.get("units") != "um" or not isinstance(document.get("paths"), dict):
        raise SolveError(f"{file}: expected units 'um' and a 'paths' object")
    if not document["paths"]:
        raise SolveError(f"{file}: no paths")
    for name, path in document["paths"].items():
        check_path(name, path)
    return document["paths"]


def check_box(name, box):
    if not (isinstance(box, list) and len(box) == 4 and all(isinstance(value, (int, float)) for value in box)):
        raise SolveError(f"{name}: box {box!r} is not four numbers")
    if not (box[0] < box[2] and box[1] < box[3]):
        raise SolveError(f"{name}: box {box!r} is empty")


def check_layer(name, layer):
    if not (isinstance(layer, list) and len(layer) == 2 and all(isinstance(value, int) for value in layer)):
        raise SolveError(f"{name}: layer {layer!r} is not [number, datatype]")


def check_path(name, path):
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise SolveError(f"path name {name!r} is not a plain identifier")
    if not isinstance(path, dict) or path.get("carried_by", "missing") not in CARRIERS:
        raise SolveError(f"{name}: carried_by must be one of {CARRIERS}")
    rects, ports = path.get("rects"), path.get("ports")
    if not isinstance(rects, list) or not rects:
        raise SolveError(f"{name}: no rects")
    if not isinstance(ports, list) or len(ports) not in (1, 2):
        raise SolveError(f"{name}: one or two ports expected")
    for rect in rects:
        check_layer(name, rect.get("layer"))
        check_box(name, rect.get("box"))
    for port in ports:
        check_layer(name, port.get("low"))
        check_layer(name, port.get("high"))
        check_box(name, port.get("box"))
        check_port(name, port, rects)


def port_sheet(box):
    """The vertical sheet that gds2palace makes of a via port's polygon, as the box of its footprint."""
    x0, y0, x1, y1 = box
    return (x0, y0, x0, y1) if y1 - y0 > x1 - x0 else (x0, y0, x1, y0)


def check_port(name, port, rects):
    # gds2palace puts the sheet on the polygon's xmin or ymin edge, so a thick polygon would move it off the line's end
    x0, y0, x1, y1 = port["box"]
    if min(x1 - x0, y1 - y0) > PORT_THICKNESS:
        raise SolveError(f"{name}: port box {port['box']} is thicker than {PORT_THICKNESS} um")
    sheet = port_sheet(port["box"])
    for end in ("low", "high"):
        if not any(rect["layer"] == port[end] and rect["box"][0] <= sheet[0] and rect["box"][1] <= sheet[1]
                   and sheet[2] <= rect["box"][2] and sheet[3] <= rect["box"][3] for rect in rects):
            raise SolveError(f"{name}: port sheet {sheet} is not on a rect of its {end} layer {port[end]}")


# MODEL
def write_gds(path, file):
    import gdspy

    library = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    cell = library.new_cell("path")
    for rect in path["rects"]:
        x0, y0, x1, y1 = rect["box"]
        cell.add(gdspy.Rectangle((x0, y0), (x1, y1), layer=rect["layer"][0], datatype=rect["layer"][1]))
    for number, port in enumerate(path["ports"], 1):
        x0, y0, x1, y1 = port["box"]
        cell.add(gdspy.Rectangle((x0, y0), (x1, y1), layer=PORT_LAYER + number, datatype=0))
    library.write_gds(str(file))


def build_model(name, path, folder):
    from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

    folder.mkdir(parents=True, exist_ok=True)
    gds_file = folder / f"{name}.gds"
    write_gds(path, gds_file)

    stack_file = utilities.get_stackup_path(STACK)
    materials, dielectrics, metals = stackup_reader.read_substrate(stack_file, variable_overrides=dict(STACK_OVERRIDES))

    def metal_name(layer):
        metal = metals.getbylayernumber(layer[0])
        if metal is None or layer[1] != 0:
            raise SolveError(f"{name}: layer {layer} is not in {STACK}")
        return metal.name

    for rect in path["rects"]:
        metal_name(rect["layer"])

    ports = simulation_setup.all_simulation_ports()
    for number, port in enumerate(path["ports"], 1):
        ports.add_port(simulation_setup.simulation_port(
            portnumber=number, voltage=1, port_Z0=PORT_OHMS, source_layernum=PORT_LAYER + number,
            from_layername=metal_name(port["low"]), to_layername=metal_name(port["high"]), direction="z"))

    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(str(gds_file), layers, purposelist=[0], metals_list=metals, preprocess=True,
                                   merge_polygon_size=0)

    settings = {
        "unit": 1e-6,
        "margin": MARGIN,
        "fpoint": list(FREQUENCIES),
        "adaptive_sweep": False,
        "refined_cellsize": REFINED_CELL,
        "meshsize_max": MESH_MAX,
        "cells_per_wavelength": 10,
        "adaptive_mesh_iterations": 0,
        "order": ORDER,
        "conductor_model": CONDUCTOR_MODEL,
        "no_gui": True,
        "no_preview": True,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": str(folder),
        "model_basename": name,
    }
    config, output = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    return Path(config), folder / output


def run_palace(config, processes, log):
    palace = Path(sys.executable).parent / "palace"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        run = subprocess.run([str(palace), "--np", str(processes), config.name], cwd=config.parent, stdout=stream,
                             stderr=subprocess.STDOUT, env=environment)
    if run.returncode != 0:
        raise SolveError(f"Palace ended with code {run.returncode}, see {log}")
    check_palace_log(log)


def check_palace_log(log):
    # Palace only warns when GMRES stops at its iteration count, and still writes the port files
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SolveError(f"{log}: {error}") from error
    if re.search(r"did not converge", text, re.IGNORECASE):
        raise SolveError(f"a linear solve did not converge, see {log}")
    if not re.search(r"solver converged in \d+ iterations", text):
        raise SolveError(f"no converged linear solve in {log}")


# PORT OUTPUT
def read_port_s(file, port_count):
    """Complex S matrix at each frequency (Hz) from Palace's port-S.csv (dB and degrees)."""
    try:
        lines = [line for line in Path(file).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SolveError(f"{file}: {error}") from error
    if len(lines) < 2:
        raise SolveError(f"{file}: no data")
    header = [field.strip() for field in lines[0].split(",")]
    if not header[0].startswith("f (GHz)"):
        raise SolveError(f"{file}: header does not start with the frequency column")
    columns = {}
    for index, title in enumerate(header[1:], 1):
        found = re.fullmatch(r"(\|S\[(\d+)\]\[(\d+)\]\| \(dB\)|arg\(S\[(\d+)\]\[(\d+)\]\) \(deg\.\))", title)
        if not found:
            raise SolveError(f"{file}: unknown column {title!r}")
        if found.group(2):
            columns[("dB", int(found.group(2)), int(found.group(3)))] = index
        else:
            columns[("deg", int(found.group(4)), int(found.group(5)))] = index
    matrices = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise SolveError(f"{file}: row {line!r} has {len(fields)} fields, header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SolveError(f"{file}: row {line!r} does not parse") from error
        if not all(math.isfinite(value) for value in values):
            raise SolveError(f"{file}: row {line!r} is not finite")
        s = np.zeros((port_count, port_count), dtype=complex)
        for row in range(1, port_count + 1):
            for column in range(1, port_count + 1):
                if ("dB", row, column) not in columns or ("deg", row, column) not in columns:
                    raise SolveError(f"{file}: S[{row}][{column}] missing")
                magnitude = 10 ** (values[columns[("dB", row, column)]] / 20)
                angle = math.radians(values[columns[("deg", row, column)]])
                s[row - 1, column - 1] = magnitude * complex(math.cos(angle), math.sin(angle))
        matrices[round(values[0] * 1e9)] = s
    return matrices


def series_impedance(s, ohms=PORT_OHMS):
    """Z11 of a one-port, or -1/Y12 of a two-port, from S referred to ohms at every port."""
    size = s.shape[0]
    unit = np.eye(size)
    if size == 1:
        return complex(ohms * (1 + s[0, 0]) / (1 - s[0, 0]))
    admittance = (unit - s) @ np.linalg.inv(unit + s) / ohms
    return complex(-1 / admittance[0, 1])


def loop_figures(impedance, frequency):
    """Inductance (pH) and series resistance (ohm) of an impedance."""
    return impedance.imag / (2 * math.pi * frequency) * 1e12, impedance.real


def path_figures(file, port_count):
    matrices = read_port_s(file, port_count)
    figures = []
    for frequency in FREQUENCIES:
        if round(frequency) not in matrices:
            raise SolveError(f"{file}: no row at {frequency / 1e9:g} GHz")
        inductance, resistance = loop_figures(series_impedance(matrices[round(frequency)]), frequency)
        if not (inductance > 0 and resistance > 0):
            raise SolveError(f"{file}: {inductance:.3f} pH and {resistance:.4f} ohm at {frequency / 1e9:g} GHz")
        figures.extend([inductance, resistance])
    return figures


# TABLE
def table_title(versions):
    return f"{TITLE} with gds2palace {versions['gds2palace']}, Palace {versions['palace']}, stack {STACK}"


def write_table(file, rows, versions):
    lines = [table_title(versions), ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([row["path"], row["carried_by"] or "", row["geometry"]]
                              + [f"{value:.2f}" if column.startswith("l") else f"{value:.4f}"
                                 for column, value in zip(COLUMNS[3:], row["figures"])]))
    Path(file).write_text("\n".join(lines) + "\n")


def read_table(file):
    try:
        lines = Path(file).read_text().splitlines()
    except OSError as error:
        raise SolveError(f"{file}: {error}") from error
    if not lines or not lines[0].startswith(TITLE):
        raise SolveError(f"{file}: first line is not the generator's")
    if len(lines) < 2 or lines[1] != ",".join(COLUMNS):
        raise SolveError(f"{file}: header is not {','.join(COLUMNS)}")
    rows = {}
    for line in lines[2:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SolveError(f"{file}: row {line!r} has {len(fields)} fields")
        name, carrier, digest = fields[:3]
        if not re.fullmatch(r"[A-Za-z0-9_]+", name) or name in rows:
            raise SolveError(f"{file}: bad or repeated path name in {line!r}")
        if (carrier or None) not in CARRIERS:
            raise SolveError(f"{file}: carried_by {carrier!r} in {line!r}")
        if not re.fullmatch(r"[0-9a-f]{16}", digest):
            raise SolveError(f"{file}: geometry {digest!r} is not a digest")
        try:
            values = [float(field) for field in fields[3:]]
        except ValueError as error:
            raise SolveError(f"{file}: row {line!r} does not parse") from error
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SolveError(f"{file}: row {line!r} holds a value that is not positive")
        rows[name] = {"carried_by": carrier or None, "geometry": digest, **dict(zip(COLUMNS[3:], values))}
    if not rows:
        raise SolveError(f"{file}: no rows")
    return rows


# DRIVER
def tool_versions():
    from importlib.metadata import version

    return {"gds2palace": version("gds2palace"), "palace": version("palace-solver")}


def solve_one(name, path, folder, processes):
    """Model and solve one path in its own folder; returns its figures."""
    started = time.monotonic()
    config, output = build_model(name, path, folder)
    run_palace(config, processes, folder / "palace.log")
    figures = path_figures(output / "port-S.csv", len(path["ports"]))
    (folder / "figures.json").write_text(json.dumps({"figures": figures, "seconds": time.monotonic() - started}))
    return figures


def solve_in_child(name, paths_file, work, processes):
    folder = work / name
    log = work / f"{name}.log"
    (folder / "figures.json").unlink(missing_ok=True)
    with open(log, "w") as stream:
        run = subprocess.run([sys.executable, __file__, "--paths", str(paths_file), "--work", str(work), "--one", name,
                              "--processes", str(processes)], stdout=stream, stderr=subprocess.STDOUT,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    if run.returncode != 0:
        raise SolveError(f"{name}: solve failed, see {log}")
    result = json.loads((folder / "figures.json").read_text())
    return result["figures"], result["seconds"]


def main():
    parser = argparse.ArgumentParser(description="Loop inductance and resistance of the core's RF paths by Palace.")
    parser.add_argument("--paths", required=True, help="JSON written by gt_core.py --paths")
    parser.add_argument("--work", default="build/inductance/runs", help="folder of the models and solver output")
    parser.add_argument("--out", help="table to write")
    parser.add_argument("--processes", type=int, default=6, help="MPI processes in all, two for each path")
    parser.add_argument("--one", help="solve this path alone, in this process")
    arguments = parser.parse_args()
    work = Path(arguments.work).resolve()

    try:
        paths = read_paths(arguments.paths)
        if arguments.one:
            if arguments.one not in paths:
                raise SolveError(f"no path {arguments.one}")
            figures = solve_one(arguments.one, paths[arguments.one], work / arguments.one, min(2, arguments.processes))
            print(arguments.one, " ".join(f"{value:.4f}" for value in figures))
            return 0
        if not arguments.out:
            raise SolveError("--out is needed to solve every path")

        # PATHS SIDE BY SIDE, TWO PROCESSES EACH
        work.mkdir(parents=True, exist_ok=True)
        jobs = max(1, arguments.processes // 2)
        rows = []
        failures = []
        # a path of many boxes takes 6 to 9 GB in Palace, so at most two of those run at once, and first
        large = threading.Semaphore(2)

        def solve(name):
            with large if len(paths[name]["rects"]) > LARGE_PATH else contextlib.nullcontext():
                return solve_in_child(name, Path(arguments.paths).resolve(), work, min(2, arguments.processes))

        order = sorted(paths, key=lambda name: (len(paths[name]["rects"]) <= LARGE_PATH, name))
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {name: pool.submit(solve, name) for name in order}
            for name, future in futures.items():
                try:
                    figures, seconds = future.result()
                except SolveError as error:
                    failures.append(str(error))
                    continue
                print(f"{name}: {' '.join(f'{value:.4f}' for value in figures)} ({seconds:.0f} s)")
                rows.append({"path": name, "carried_by": paths[name]["carried_by"],
                             "geometry": geometry_digest(paths[name]), "figures": figures})
        if failures:
            raise SolveError("; ".join(failures))
        written = Path(f"{arguments.out}.new")
        write_table(written, rows, tool_versions())
        read_table(written)
        written.replace(arguments.out)
    except SolveError as error:
        print(f"inductance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
