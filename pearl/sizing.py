import argparse
import math
import sys
from pathlib import Path

from pearl import design, netlist, spice, tables

REFERENCE_BITS = 9
TRIM_STEPS = 4


def sense_offset(name, size, work):
    """Sense-node voltage that the common-mode loop needs at tt, which is the output common-mode error."""
    corner = spice.CORNERS["tt"]
    deck = "\n".join([
        f"{name} common-mode trim",
        spice.header(corner),
        netlist.ota(name, size),
        "Vdd vdda 0 {vdd}",
        "Vss vssa 0 0",
        "Vcm vcm 0 0.6",
        "Vin in 0 0.3",
        "Ib ibias 0 10u",
        "Vpa pa 0 {vdd}",
        "Vpab pab 0 0",
        "Vps ps 0 0",
        "Vpsb psb 0 {vdd}",
        "Vpd pd 0 0",
        "Vpdb pdb 0 {vdd}",
        f"Xdut in in outp outn cms cmg vcm ibias pa pab ps psb pd pdb vdda vssa {name}",
        "Vlink cmg cms 0",
        "Ecm cmdc 0 vol='(v(outp)+v(outn))/2-v(vcm)'",
        "Rcm cmdc cms 10meg",
        ".control",
        "op",
        'echo "sense $&v(cms)"',
        ".endc",
        ".end",
    ]) + "\n"
    return spice.rows(spice.run(Path(work), f"trim_{name}", deck), "sense")[0][0]


def trim(name, size, work):
    # Mirror ratios miss by a few percent at unequal drain voltages, and the small split current turns
    # that into tens of millivolts of output common mode, so the sink width is trimmed at tt.
    for _ in range(TRIM_STEPS):
        offset = sense_offset(name, size, work)
        sink_current = size.sink_fingers * netlist.FINGER_CURRENT
        size.sink_scale *= 1 - size.stage.gm_cm * offset / sink_current
    return sense_offset(name, size, work)


def summary(result, sizes):
    lines = [
        f"alpha1 {result['alpha1']:.4f} (equation 1 without the unit floor: {result['alpha1_unclamped']:.4f})",
        f"alpha2 {result['alpha2']:.2f}",
        f"sampling noise {result['sampling_noise']:.3e} V^2, amplifier noise {result['amplifier_noise']:.3e} V^2"
        f" of {result['amplifier_budget']:.3e}",
        "stage  Cu_fF  beta   gm1_mS  gm2_mS  Cc_fF  C1_fF  CL_fF  fc_MHz  fcm_MHz  PM  PMcm  fc_ss_MHz  err_ss    P_mW",
    ]
    for stage, size in zip(result["plan"], sizes):
        lines.append(
            f"{stage.index + 1:5d}  {stage.unit * 1e15:5.1f}  {stage.beta:.3f}  {stage.gm1 * 1e3:6.3f}  "
            f"{stage.gm2 * 1e3:6.3f}  {stage.cc * 1e15:5.0f}  {stage.c1 * 1e15:5.1f}  {stage.load * 1e15:5.0f}  "
            f"{stage.crossover / (2 * math.pi) / 1e6:6.1f}  {stage.cm_crossover / (2 * math.pi) / 1e6:7.1f}  "
            f"{stage.margin:4.1f}  {stage.cm_margin:4.1f}  {stage.extra['crossover_ss_hz'] / 1e6:9.1f}  "
            f"{stage.extra['step_error_ss']:.1e}  {size.supply_current() * 1.2 * 1e3:5.3f}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pearl.sizing",
                                     description="Rebuild the device tables and write the amplifier netlists.")
    parser.add_argument("--out", default="circuit", help="folder for the netlists")
    parser.add_argument("--tables", default="build/tables", help="folder for the swept tables")
    parser.add_argument("--work", default="build/sizing", help="scratch folder for the sweeps")
    parser.add_argument("--bits", type=int, default=REFERENCE_BITS)
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--reuse-tables", action="store_true", help="skip the sweeps")
    args = parser.parse_args(argv)

    if not args.reuse_tables:
        tables.build(args.tables, args.work)
    loaded = tables.load(args.tables)

    # Thermal noise keeps its share of the quantization noise at another resolution.
    scale = 4.0 ** (REFERENCE_BITS - args.bits)
    design.THERMAL_BUDGET *= scale
    design.NOISE_MARGIN *= scale
    design.LATER_STAGES_SAMPLING *= scale

    result = design.solve(loaded, args.stages)
    sizes = [netlist.Sizes(stage, loaded) for stage in result["plan"]]

    offsets = [trim(f"ota{number}", size, args.work) for number, size in enumerate(sizes, start=1)]

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for number, size in enumerate(sizes, start=1):
        (out / f"ota{number}.spice").write_text(netlist.ota(f"ota{number}", size))
    (out / "mdac_units.spice").write_text(netlist.units(result["units"]))
    print(summary(result, sizes))
    print("output common-mode error after trim at tt (mV): " + " ".join(f"{1e3 * value:.1f}" for value in offsets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
