"""Power-down leakage estimate from the sizing tool's off-current table and a simulated device state."""

import math

from pearl import measure, tables

OFF_MARGIN = 0.1        # volts below threshold for a device to count as off
ACROSS = 0.5            # share of the supply across an off device for it to count as single


def read_show(path):
    """Devices from ngspice 'show all : w l m vds vgs vth ctype', as a list of dicts.

    Only the PSP blocks (the MOS devices) are kept. A MOS block with a value that ngspice
    could not give, or a parameter row of the wrong length, is an error.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    devices = []
    title = ""
    block = None
    for line in lines + [""]:
        fields = line.split()
        if block and (not fields or fields[0] == "device" or fields[0].endswith(":")):
            if title.startswith("PSP103"):
                devices += block_devices(block, path)
            block = None
        if not fields:
            continue
        if fields[0].endswith(":"):
            title = fields[0]
        elif fields[0] == "device":
            block = {"device": fields[1:]}
        elif block is not None and fields[0] != "model":
            block[fields[0]] = fields[1:]
    if not devices:
        raise measure.MeasureError(f"{path}: no MOS device state")
    return devices


def block_devices(block, path):
    names = block["device"]
    columns = ["w", "l", "m", "vds", "vgs", "vth", "ctype"]
    for column in columns:
        if len(block.get(column, [])) != len(names):
            raise measure.MeasureError(f"{path}: parameter {column} missing or short for {names[0]}")
    devices = []
    for index, name in enumerate(names):
        try:
            record = {column: float(block[column][index]) for column in columns}
        except ValueError:
            raise measure.MeasureError(f"{path}: no value of a parameter for {name}") from None
        record["name"] = name
        devices.append(record)
    return devices


def ioff_per_um(off_table, kind, length_um):
    """Off current per um at the device's length, log-interpolated; longer devices take the longest row."""
    points = sorted((row["l_um"], row["ioff_per_um"]) for row in off_table if row["kind"] == kind)
    if not points:
        raise measure.MeasureError(f"no off-current rows for {kind}")
    if length_um <= points[0][0]:
        return points[0][1]
    for (l0, i0), (l1, i1) in zip(points, points[1:]):
        if length_um <= l1:
            share = (length_um - l0) / (l1 - l0)
            return math.exp(math.log(i0) + share * (math.log(i1) - math.log(i0)))
    return points[-1][1]


def estimate(devices, off_table, vdd, slope):
    """Summed width and estimated leakage of off devices across most of the supply.

    Each counts its table current at zero gate bias, scaled by exp(slope vgs) for the gate bias
    it has (slope is the weak-inversion gm/ID of its kind). A gate pulled past its source, as
    behind a gated rail, then leaks less.
    """
    width_um = 0.0
    current = 0.0
    for device in devices:
        # PSP reports vgs, vds and vth of a PMOS with the signs of an NMOS
        if device["vgs"] - device["vth"] > -OFF_MARGIN or abs(device["vds"]) < ACROSS * vdd:
            continue
        kind = "nmos" if device["ctype"] > 0 else "pmos"
        w_um, l_um = device["w"] * device["m"] * 1e6, device["l"] * 1e6
        width_um += w_um
        current += w_um * ioff_per_um(off_table, kind, l_um) * math.exp(slope[kind] * device["vgs"])
    return width_um, current


def load_off_table(path):
    try:
        return tables.read_csv(path, tables.OFF_COLUMNS)
    except tables.TableError as error:
        raise measure.MeasureError(str(error)) from error


def weak_inversion_slope(table_dir, corner):
    """Largest gm/ID of each kind at minimum length, from the tool's device tables."""
    slope = {}
    for kind in ("nmos", "pmos"):
        try:
            table = tables.MosTable(f"{table_dir}/{kind}_{corner}.csv")
            slope[kind] = max(row["gm_id"] for row in table.curve(0.13))
        except tables.TableError as error:
            raise measure.MeasureError(str(error)) from error
    return slope
