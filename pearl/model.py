"""Model bench: block runs at the corner, the parameter file, then pearl_adc_model in Icarus."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from pearl import measure
from pearl import model_bench as blocks

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pearl_adc_model.sv", ROOT / "rtl" / "pearl_correct.sv"]
FULL_SCALE = 0.5
SAMPLE_RATE = 20e6
RECORD = 4096
SIGNAL_BIN = 1843                # 9.0 MHz, odd, so coherent in 4096
AMPLITUDE = FULL_SCALE * 10 ** (-1 / 20)
NOISE_SEED = 7
WAKE = 30                        # conversions after power-down before the record

# The transistor run of adc_sine: 2 x 0.22282 V at 9.0625 MHz, clock from 5 ns, 3.605 us.
SINE_AMPLITUDE = 2 * 0.22282
SINE_FREQUENCY = 9.0625e6
SINE_STOP_NS = 3605.0
SINE_RECORD = 64
SINE_BIN = 29
CODE_SETTLE_NS = 5.0
HIGH_NS = 25.0                   # clock high time
LEAD_NS = 0.01                   # input written this long before clk falls


class ModelError(RuntimeError):
    """The model could not be built or run, or gave no usable record."""


# TESTBENCH

def testbench(frequency, amplitude, stop_ns, pd_release_ns, sample_delay_ns):
    """Icarus testbench: clock as in the converter's bench, input set just before each sampling instant.

    The model samples on clk falling plus its sample delay, which may be negative. The input is
    written 10 ps before clk falls with its value at the sampling instant, so one event a conversion
    carries it.
    """
    return f"""`timescale 1ns / 1ps
module model_tb;
  real vin;
  logic clk, pd;
  logic [5:0] stage1, stage2, stage3;
  logic [6:0] flash;
  logic clk_dig, valid;
  logic [8:0] code;

  pearl_adc_model dut (.vin(vin), .clk(clk), .pd(pd), .stage1(stage1), .stage2(stage2),
                       .stage3(stage3), .flash(flash), .clk_dig(clk_dig), .code(code), .valid(valid));

  initial begin
    vin = 0.0;
    clk = 0;
    pd = 0;
    #0.001 pd = 1;
    #({pd_release_ns} - 0.001) pd = 0;
  end

  initial begin
    #5.1;
    forever begin
      clk = 1;
      #25;
      clk = 0;
      #25;
    end
  end

  always @(posedge clk) begin
    #({HIGH_NS - LEAD_NS:.6f});
    vin = {amplitude:.9g}
          * $sin(2.0 * 3.14159265358979 * {frequency:.9g} * ($realtime + {LEAD_NS + sample_delay_ns:.6f}) * 1.0e-9);
  end

  always @(posedge clk_dig) begin
    #{CODE_SETTLE_NS};
    if ($realtime < {stop_ns}) $display("%.3f %0d %0d", $realtime - {CODE_SETTLE_NS}, code, valid);
  end

  initial begin
    #({stop_ns});
    $finish;
  end
endmodule
"""


def compile_model(folder):
    for path in SOURCES:
        if not path.is_file():
            raise ModelError(f"no {path}")
    binary = Path(folder) / "model.vvp"
    tb = Path(folder) / "model_tb.sv"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(tb)] + [str(p) for p in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def simulate(folder, parameters, frequency, amplitude, stop_ns, sample_delay_ns, noise, seed,
             pd_release_ns=200.0):
    """Run the model; returns (edge times in ns, codes, valid flags) of each clk_dig edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_tb.sv").write_text(testbench(frequency, amplitude, stop_ns, pd_release_ns,
                                                  sample_delay_ns))
    binary = compile_model(folder)
    arguments = ["vvp", "-n", str(binary), f"+seed={seed}", f"+noise={1 if noise else 0}"]
    if parameters is not None:
        arguments.append(f"+params={parameters}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper():
        raise ModelError(f"the model stopped: {output.strip()[-400:]}")
    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and all(field.lstrip("-").replace(".", "", 1).isdigit() for field in fields):
            rows.append([float(field) for field in fields])
        elif line.strip() and "$finish" not in line:
            raise ModelError(f"unparsed model output: {line}")
    if not rows:
        raise ModelError("the model printed no code")
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def sample_delay_of(parameters):
    if parameters is None:
        return 0.0
    values = blocks.read_parameters(parameters)
    if "sample_delay_ns" not in values:
        raise ModelError(f"{parameters}: no sample_delay_ns")
    return values["sample_delay_ns"]


def noisy_sine(folder, parameters, seed=NOISE_SEED, signal_bin=SIGNAL_BIN, amplitude=AMPLITUDE,
               record=RECORD, noise=True):
    """SNDR and SFDR of a coherent record of the model, and the codes."""
    frequency = signal_bin / record * SAMPLE_RATE
    release = 200.0
    stop = release + (WAKE + record + 4) * 1e9 / SAMPLE_RATE
    _, codes, valid = simulate(folder, parameters, frequency, amplitude, stop, sample_delay_of(parameters),
                               noise, seed, release)
    codes = codes[valid == 1]
    if codes.size < record:
        raise ModelError(f"only {codes.size} valid codes, {record} needed")
    codes = codes[-record:]
    sndr, sfdr = measure.sndr_sfdr(codes, signal_bin)
    return sndr, sfdr, codes


def quiet_record(folder, parameters, frequency, amplitude):
    """The 64 codes of a transistor record's input, model noise off: same clock, stop time and edges."""
    edges, codes, _ = simulate(folder, parameters, frequency, amplitude, SINE_STOP_NS,
                               sample_delay_of(parameters), False, 1, pd_release_ns=0.002)
    # as measure.code_updates, the last edge of the record is left out
    codes = codes[:-1]
    if codes.size < SINE_RECORD:
        raise ModelError(f"only {codes.size} codes, {SINE_RECORD} needed")
    return codes[-SINE_RECORD:]


def quiet_sine(folder, parameters):
    """The 64 conversions of adc_sine, model noise off: same input, clock, record and FFT; SNDR, SFDR and codes."""
    record = quiet_record(folder, parameters, SINE_FREQUENCY, SINE_AMPLITUDE)
    return (*measure.sndr_sfdr(record, SINE_BIN), record)


# BENCH

def block_parameters(folder, env):
    """Every block run at the corner; returns the parameter file text, figures and the cost of each deck."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    cost, figures = {}, {}

    files = ["phase_gen.spice"]
    text = blocks.preamble("model_phases: phase generator alone, edges of each phase", header, netlist, files)
    _, cost["phases"] = blocks.run_deck(folder, "model_phases", blocks.phase_deck(text))
    timing = blocks.phase_timing(folder / "phases.txt", vdd)

    stages, noise = {}, {}
    for stage in (1, 2, 3):
        files = ["mdac1.spice", "mdac2.spice", "mdac3.spice", "sub_adc.spice", "flash.spice", "ladder.spice",
                 "bias.spice", "phase_gen.spice"]
        text = blocks.preamble(f"model_mdac{stage}: MDAC{stage} transfer and steps with its next stage",
                               header, netlist, files)
        deck, schedule, ramp = blocks.transfer_deck(stage, text, timing, vdd)
        _, cost[f"mdac{stage}"] = blocks.run_deck(folder, f"model_mdac{stage}", deck)
        os.replace(folder / "residue.txt", folder / f"residue{stage}.txt")
        stages[stage] = blocks.transfer_figures(folder / f"residue{stage}.txt", schedule, ramp)

        text = blocks.preamble(f"model_noise{stage}: MDAC{stage} noise in its amplification phase",
                               header, netlist, files)
        log, cost[f"noise{stage}"] = blocks.run_deck(folder, f"model_noise{stage}", blocks.noise_deck(stage, text))
        noise[stage] = blocks.noise_figures(log, stages[stage]["gain"], temp)

    files = ["sample_hold.spice", "ladder.spice", "bias.spice", "phase_gen.spice"]
    text = blocks.preamble("model_thresholds: outer comparators of each family on a staircase", header, netlist,
                           files)
    modes = {"sub2": stages[1]["mode_v"], "sub3": stages[2]["mode_v"], "flash": stages[3]["mode_v"]}
    deck, reads = blocks.threshold_deck(text, timing, vdd, modes)
    _, cost["thresholds"] = blocks.run_deck(folder, "model_thresholds", deck)
    errors = blocks.threshold_figures(folder / "decisions.txt", reads, vdd)

    for stage in (1, 2, 3):
        for name, value in stages[stage].items():
            figures[f"mdac{stage}_{name}"] = value
        figures[f"mdac{stage}_noise_uv"] = noise[stage]["noise_v"] * 1e6
        figures[f"mdac{stage}_sampling_cap_ff"] = noise[stage]["capacitance_f"] * 1e15
    for name, value in errors.items():
        figures[f"{name}_error_mv"] = value * 1e3
    figures["phi1e_fall_ns"] = timing["phi1e_fall"]
    figures["sample_delay_ns"] = timing["phi1e_fall"] + stages[1]["aperture_ns"]
    return blocks.parameter_lines(stages, noise, errors, timing), figures, cost


def bench():
    env = blocks.environment()
    folder = Path(env["SIGNOFF_DIR"])
    text, figures, cost = block_parameters(folder, env)
    parameters = folder / "model_params.txt"
    parameters.write_text(text)
    kept = ROOT / "build" / "model" / f"params_{env['SIGNOFF_CORNER']}.txt"
    kept.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(parameters, kept)

    sndr, sfdr, _ = noisy_sine(folder / "noisy", parameters)
    quiet_sndr, quiet_sfdr, _ = quiet_sine(folder / "quiet", parameters)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, usage in cost.items():
        print(f"cost_{name}_iterations = {usage['iterations']:.0f}")
        print(f"cost_{name}_cpu_s = {usage['cpu_s']:.3f}")
    print(f"cost_total_cpu_s = {sum(usage['cpu_s'] for usage in cost.values()):.3f}")
    print("* sndr_db and sfdr_db include the model's noise, an estimate: sampled kT/C from the netlist's "
          "capacitors plus each amplifier's .noise")
    print(f"sndr_db = {sndr:.4f}")
    print(f"sfdr_db = {sfdr:.4f}")
    print(f"sndr64_quiet_db = {quiet_sndr:.4f}")
    print(f"sfdr64_quiet_db = {quiet_sfdr:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.model")
    parser.parse_args(argv)
    try:
        bench()
    except (blocks.BenchError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
