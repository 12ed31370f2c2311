import csv
import math
from pathlib import Path

from pearl import spice

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
FINGER_WIDTH_UM = 4.0
VDS_MAGNITUDE = 0.3
VGS_START = 0.20
VGS_STEP = 0.025
VGS_COUNT = 29
PROBE_HZ = 1e8

SWITCH_LENGTHS_UM = [0.13, 0.2, 0.3, 0.5]
SWITCH_LEVELS = [0.35, 0.6, 0.85]
OFF_LENGTHS_UM = [0.13, 0.5, 1.0]

MOS_COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "cdd_per_um", "ft_hz"]
SWITCH_COLUMNS = ["kind", "l_um", "level", "r_ohm_um"]
OFF_COLUMNS = ["kind", "l_um", "ioff_per_um"]


class TableError(RuntimeError):
    pass


# SWEEP DECKS

def mos_deck(kind, corner):
    vdd = corner.vdd
    lines = [f"mos {kind} at {corner.name}", spice.header(corner)]
    if kind == "pmos":
        lines.append("vsup s 0 {vdd}")
    for index, length in enumerate(LENGTHS_UM):
        if kind == "nmos":
            lines += [
                f"vg{index} g{index} 0 dc 0.5 ac 0",
                f"vd{index} d{index} 0 dc {VDS_MAGNITUDE} ac 0",
                f"x{index} d{index} g{index} 0 0 sg13_lv_nmos w={FINGER_WIDTH_UM}u l={length}u",
            ]
        else:
            lines += [
                f"vg{index} g{index} 0 dc {vdd - 0.5:.4f} ac 0",
                f"vd{index} d{index} 0 dc {vdd - VDS_MAGNITUDE:.4f} ac 0",
                f"x{index} d{index} g{index} s s sg13_lv_pmos w={FINGER_WIDTH_UM}u l={length}u",
            ]
    count = len(LENGTHS_UM)
    control = [".control", "let k = 0", f"while k < {VGS_COUNT}", f"let v = {VGS_START} + k*{VGS_STEP}"]
    gate = "v" if kind == "nmos" else f"{vdd} - v"
    for index in range(count):
        control.append(f"let vg = {gate}")
        control.append(f"alter vg{index} dc = $&vg")
    control.append("op")
    for index in range(count):
        device = f"@n.x{index}.nsg13_lv_{kind}"
        control += [
            f"let id{index} = abs({device}[ids])",
            f"let gm{index} = {device}[gm]",
            f"let gds{index} = {device}[gds]",
            f'echo "op {index} $&v $&id{index} $&gm{index} $&gds{index}"',
        ]
    # Take capacitance from the AC gate and drain currents, because the operating-point cgg leaves out overlap.
    for terminal in ("g", "d"):
        for index in range(count):
            control.append(f"alter v{terminal}{index} acmag = 1")
        control.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
        for index in range(count):
            control.append(f"let c{index} = abs(imag(i(v{terminal}{index})))/(2*pi*{PROBE_HZ:g})")
            control.append(f'echo "c{terminal} {index} $&c{index}"')
            control.append(f"alter v{terminal}{index} acmag = 0")
        control.append(f"let v = {VGS_START} + k*{VGS_STEP}")
    control += ["let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def switch_deck(corner):
    lines = [f"switches at {corner.name}", spice.header(corner), "vhi hi 0 {vdd}"]
    for index, length in enumerate(SWITCH_LENGTHS_UM):
        lines += [
            f"vsn{index} sn{index} 0 0.6",
            f"vdn{index} dn{index} 0 0.61",
            f"xn{index} dn{index} hi sn{index} 0 sg13_lv_nmos w=1u l={length}u",
            f"vsp{index} sp{index} 0 0.6",
            f"vdp{index} dp{index} 0 0.61",
            f"xp{index} dp{index} 0 sp{index} hi sg13_lv_pmos w=1u l={length}u",
        ]
    control = [".control"]
    for level in SWITCH_LEVELS:
        for index in range(len(SWITCH_LENGTHS_UM)):
            for kind in ("n", "p"):
                control.append(f"alter vs{kind}{index} dc = {level}")
                control.append(f"alter vd{kind}{index} dc = {level + 0.01:.4f}")
        control.append("op")
        for index in range(len(SWITCH_LENGTHS_UM)):
            control.append(f'echo "row {index} {level} $&i(vdn{index}) $&i(vdp{index})"')
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def off_deck(corner):
    lines = [f"off current at {corner.name}", spice.header(corner), "vhi hi 0 {vdd}"]
    for index, length in enumerate(OFF_LENGTHS_UM):
        lines += [
            f"vn{index} dn{index} 0 {{vdd}}",
            f"xn{index} dn{index} 0 0 0 sg13_lv_nmos w=1u l={length}u",
            f"vp{index} dp{index} 0 0",
            f"xp{index} dp{index} hi hi hi sg13_lv_pmos w=1u l={length}u",
        ]
    control = [".control", "op"]
    for index in range(len(OFF_LENGTHS_UM)):
        control.append(f'echo "row {index} $&i(vn{index}) $&i(vp{index})"')
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# BUILD

def fmt(value):
    return f"{value:.4e}"


def write_csv(path, columns, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for record in records:
            writer.writerow([value if isinstance(value, str) else fmt(value) for value in record])


def build(out_dir, work_dir):
    out_dir = Path(out_dir)
    work_dir = Path(work_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner_name in ("tt", "ss_cold", "ff_hot"):
        corner = spice.CORNERS[corner_name]
        for kind in ("nmos", "pmos"):
            log = spice.run(work_dir, f"{kind}_{corner_name}", mos_deck(kind, corner))
            points = spice.rows(log, "op")
            gate_caps = spice.rows(log, "cg")
            drain_caps = spice.rows(log, "cd")
            if not len(points) == len(gate_caps) == len(drain_caps) == VGS_COUNT * len(LENGTHS_UM):
                raise TableError(f"incomplete {kind} sweep at {corner_name}")
            records = []
            for (index, vgs, current, gm, gds), (_, cgg), (_, cdd) in zip(points, gate_caps, drain_caps):
                length = LENGTHS_UM[int(index)]
                records.append([
                    length, vgs, current / FINGER_WIDTH_UM, gm / current, gm / gds,
                    cgg / FINGER_WIDTH_UM, cdd / FINGER_WIDTH_UM, gm / (2 * math.pi * cgg),
                ])
            records.sort(key=lambda record: (record[0], record[1]))
            write_csv(out_dir / f"{kind}_{corner_name}.csv", MOS_COLUMNS, records)

    corner = spice.CORNERS["ss_cold"]
    log = spice.run(work_dir, "switch_ss_cold", switch_deck(corner))
    records = []
    for index, level, current_n, current_p in spice.rows(log, "row"):
        length = SWITCH_LENGTHS_UM[int(index)]
        r_n = 0.01 / abs(current_n)
        r_p = 0.01 / abs(current_p)
        records.append(["nmos", length, level, r_n])
        records.append(["pmos", length, level, r_p])
        records.append(["tgate", length, level, 1 / (1 / r_n + 1 / r_p)])
    records.sort(key=lambda record: (record[0], record[1], record[2]))
    write_csv(out_dir / "switch_ss_cold.csv", SWITCH_COLUMNS, records)

    corner = spice.CORNERS["ff_hot"]
    log = spice.run(work_dir, "off_ff_hot", off_deck(corner))
    records = []
    for index, current_n, current_p in spice.rows(log, "row"):
        length = OFF_LENGTHS_UM[int(index)]
        records.append(["nmos", length, abs(current_n)])
        records.append(["pmos", length, abs(current_p)])
    records.sort(key=lambda record: (record[0], record[1]))
    write_csv(out_dir / "off_ff_hot.csv", OFF_COLUMNS, records)


# LOOKUP

def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        head = next(reader, None)
        if head != columns:
            raise TableError(f"table {path} has columns {head}, expected {columns}")
        records = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(columns):
                raise TableError(f"table {path} line {number} has {len(row)} fields")
            record = {}
            for column, text in zip(columns, row):
                if column == "kind":
                    record[column] = text
                    continue
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"table {path} line {number}: '{text}' is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"table {path} line {number}: {column} is not finite")
                record[column] = value
            records.append(record)
    if not records:
        raise TableError(f"table {path} is empty")
    return records


class MosTable:
    def __init__(self, path):
        self.records = read_csv(path, MOS_COLUMNS)
        self.path = Path(path)

    def curve(self, length):
        points = [record for record in self.records if abs(record["l_um"] - length) < 1e-6]
        if len(points) < 2:
            raise TableError(f"table {self.path} has no sweep at L = {length} um")
        return sorted(points, key=lambda record: record["vgs"])

    def at_gm_id(self, length, gm_id):
        """Interpolated row at the given gm/ID, which falls with the gate voltage."""
        points = self.curve(length)
        for low, high in zip(points, points[1:]):
            if low["gm_id"] >= gm_id >= high["gm_id"]:
                share = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
                return {key: low[key] + share * (high[key] - low[key]) for key in MOS_COLUMNS}
        raise TableError(f"gm/ID of {gm_id} is outside the sweep at L = {length} um in {self.path}")

    def at_vgs(self, length, vgs):
        points = self.curve(length)
        for low, high in zip(points, points[1:]):
            if low["vgs"] <= vgs <= high["vgs"]:
                share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
                return {key: low[key] + share * (high[key] - low[key]) for key in MOS_COLUMNS}
        raise TableError(f"VGS of {vgs} is outside the sweep at L = {length} um in {self.path}")

    def at_current_density(self, length, id_per_um):
        points = self.curve(length)
        for low, high in zip(points, points[1:]):
            if low["id_per_um"] <= id_per_um <= high["id_per_um"]:
                share = (id_per_um - low["id_per_um"]) / (high["id_per_um"] - low["id_per_um"])
                return {key: low[key] + share * (high[key] - low[key]) for key in MOS_COLUMNS}
        raise TableError(f"current density {id_per_um} A/um is outside the sweep at L = {length} um")


def load(table_dir):
    table_dir = Path(table_dir)
    loaded = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        for kind in ("nmos", "pmos"):
            loaded[(kind, corner)] = MosTable(table_dir / f"{kind}_{corner}.csv")
    loaded["switch"] = read_csv(table_dir / "switch_ss_cold.csv", SWITCH_COLUMNS)
    loaded["off"] = read_csv(table_dir / "off_ff_hot.csv", OFF_COLUMNS)
    return loaded
