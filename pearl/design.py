import math
from dataclasses import dataclass, field

from pearl import scaling

# NOISE BUDGET (V^2, differential, input-referred, 85 C)
THERMAL_BUDGET = 1.0e-7
NOISE_MARGIN = 0.2e-7
LATER_STAGES_SAMPLING = 1.0e-8   # half of the 0.2e-7 of stages 2 and 3 with the flash
NOISE_TEMP_C = 85.0

# CAPACITORS
CU1 = 150e-15
UNIT_FLOOR = 20e-15
COMPARATOR_INPUT = 5.0e-15         # one comparator input in reset, AC run of the cell before its dummies (11.2 fF now)
SUB_ADC_COMPARATORS = 6
FLASH_COMPARATORS = 7

# LOOP TARGETS
CROSSOVER_HZ = 73e6              # typical corner, leaves 60 MHz at ss_cold
CROSSOVER_SS_HZ = 60e6
EQUATION3_MARGIN = 76.0          # 70 aimed at tt, plus the folding and mirror poles that equation 3 leaves out
CROSSOVER_DERATE = 0.70          # measured loop crossover over beta gm1/Cc, the folding node keeps some signal current
CM_SHARE = 0.45                  # common-mode loop crosses at this fraction of the differential one
CM_CEILING = 0.3                 # A_s gm_cm never above this fraction of gm1
SENSE_GAIN = 0.85
CC_OVER_C1 = 3.0
SETTLE_TIME = 16e-9
SETTLE_ERROR = 0.004

# DEVICE CHOICES
GM_ID_INPUT = 15.0
L_INPUT = 0.25
GM_ID_SECOND = 11.0
L_SECOND = 0.13
GM_ID_STEER = 15.0
L_STEER = 0.25
L_CASCODE_N = 0.5
L_CASCODE_P = 0.25
L_SOURCE_P = 1.0
L_SINK_N = 1.0
L_LOAD_P = 0.5

# WIRING BY STAGE
# Stage 1 is drawn, so its summing node, output and first-stage output take the wiring of its C-only
# extraction before this sizing (90, 157 less the refresh plate's share, and 34 fF). The later
# stages keep estimates.
INPUT_WIRING = (90e-15, 5e-15, 5e-15)
OUTPUT_WIRING = (150e-15, 15e-15, 15e-15)
C1_WIRING = (34e-15, 0.0, 0.0)
C1_FIXED = 8e-15                 # x-node pull-down, nulling resistor and wiring


class Unreachable(ValueError):
    pass


@dataclass
class Stage:
    index: int
    unit: float
    beta: float = 0.0
    gm1: float = 0.0
    gm2: float = 0.0
    cc: float = 0.0
    c1: float = 0.0
    load: float = 0.0
    input_cap: float = 0.0
    gm_cm: float = 0.0
    crossover: float = 0.0
    cm_crossover: float = 0.0
    margin: float = 0.0
    cm_margin: float = 0.0
    noise_limited: bool = False
    extra: dict = field(default_factory=dict)


def first_stage_sampling():
    return 2 * scaling.kt(NOISE_TEMP_C) / (scaling.UNITS_SAMPLED * CU1)


def sampling_budget():
    return first_stage_sampling() + LATER_STAGES_SAMPLING


def amplifier_budget(sampling_total):
    # The stage-1 feedback network holds about its own kT/C again while it amplifies.
    return THERMAL_BUDGET - NOISE_MARGIN - sampling_total - first_stage_sampling()


class DeviceModel:
    """Capacitance and fT numbers the plan needs, read from the typical-corner tables."""

    def __init__(self, tables):
        pmos = tables[("pmos", "tt")]
        nmos = tables[("nmos", "tt")]
        self.input = pmos.at_gm_id(L_INPUT, GM_ID_INPUT)
        self.second = nmos.at_gm_id(L_SECOND, GM_ID_SECOND)
        self.steer = pmos.at_gm_id(L_STEER, GM_ID_STEER)
        self.cascode_n = nmos.at_gm_id(L_CASCODE_N, 12.0)
        self.cascode_p = pmos.at_gm_id(L_CASCODE_P, 12.0)
        self.load_p = pmos.at_gm_id(L_LOAD_P, 10.0)
        input_ss = tables[("pmos", "ss_cold")].at_current_density(L_INPUT, self.input["id_per_um"])
        second_ss = tables[("nmos", "ss_cold")].at_current_density(L_SECOND, self.second["id_per_um"])
        self.gm1_ss_ratio = input_ss["gm_id"] / self.input["gm_id"]
        self.gm2_ss_ratio = second_ss["gm_id"] / self.second["gm_id"]

    def gate_cap(self, row, gm):
        return gm / (2 * math.pi * row["ft_hz"])

    def drain_cap(self, row, current):
        return row["cdd_per_um"] * current / row["id_per_um"]


def next_load(stage_index, units, stages):
    wiring = OUTPUT_WIRING[min(stage_index, 2)]
    if stage_index + 1 < stages:
        return (scaling.UNITS_SAMPLED * units[stage_index + 1] + SUB_ADC_COMPARATORS * COMPARATOR_INPUT
                + wiring)
    return FLASH_COMPARATORS * COMPARATOR_INPUT + wiring


def size_stage(stage, gm1_noise, external_load, devices, crossover):
    """gm1, Cc, C1 and gm2 of one stage at a given noise-limited gm1, by fixed-point iteration."""
    gm1 = gm1_noise
    gm2 = gm1
    for _ in range(40):
        id1 = gm1 / GM_ID_INPUT
        stage.input_cap = devices.gate_cap(devices.input, gm1) + INPUT_WIRING[min(stage.index, 2)]
        stage.beta = stage.unit / (scaling.UNITS_SAMPLED * stage.unit + stage.input_cap)
        if stage.beta < 0.02:
            raise Unreachable(f"stage {stage.index + 1}: the input pair swamps the feedback factor")
        id2 = gm2 / GM_ID_SECOND
        c1 = (devices.gate_cap(devices.second, gm2) + devices.drain_cap(devices.cascode_n, id1)
              + devices.drain_cap(devices.cascode_p, id1) + C1_FIXED + C1_WIRING[min(stage.index, 2)])
        gm1_settle = crossover * CC_OVER_C1 * c1 / (stage.beta * CROSSOVER_DERATE)
        stage.noise_limited = gm1_noise >= gm1_settle
        gm1 = max(gm1_noise, gm1_settle)
        cc = CROSSOVER_DERATE * stage.beta * gm1 / crossover
        feedback_load = stage.unit * (1 - stage.beta)
        own_load = devices.drain_cap(devices.second, id2) + devices.drain_cap(devices.load_p, id2)
        load = external_load + feedback_load + own_load
        gm2 = scaling.gm2_for_margin(EQUATION3_MARGIN, crossover, load, c1, cc)
    stage.gm1, stage.gm2, stage.cc, stage.c1, stage.load = gm1, gm2, cc, c1, load
    stage.crossover = CROSSOVER_DERATE * scaling.diff_crossover(stage.beta, gm1, cc)
    stage.margin = scaling.phase_margin(stage.crossover, gm2, load, c1, cc)
    stage.gm_cm = min(CM_SHARE * stage.beta * gm1, CM_CEILING * gm1) / SENSE_GAIN
    stage.cm_crossover = CROSSOVER_DERATE * scaling.cm_crossover(SENSE_GAIN, stage.gm_cm, cc)
    stage.cm_margin = scaling.phase_margin(stage.cm_crossover, gm2, load, c1, cc)
    return stage


def plan_for_alpha2(alpha2, units, devices, budget):
    crossover = 2 * math.pi * CROSSOVER_HZ
    stages = len(units)
    plan = [Stage(index=n, unit=units[n]) for n in range(stages)]
    betas = [0.2] * stages
    for _ in range(20):
        gm1 = scaling.gm1_for_noise(budget, alpha2, betas, [crossover] * stages, NOISE_TEMP_C)
        for n, stage in enumerate(plan):
            size_stage(stage, gm1 * alpha2 ** n, next_load(n, units, stages), devices, crossover)
        betas = [stage.beta for stage in plan]
    return plan


def total_gm(plan):
    return sum(stage.gm1 + stage.gm2 for stage in plan)


def solve(tables, stages=3):
    devices = DeviceModel(tables)
    alpha1 = scaling.solve_alpha1(sampling_budget(), stages, CU1, UNIT_FLOOR, NOISE_TEMP_C)
    units = scaling.unit_caps(alpha1, stages, CU1, UNIT_FLOOR)
    sampling_total = scaling.sampling_noise(alpha1, stages, CU1, UNIT_FLOOR, NOISE_TEMP_C)
    budget = amplifier_budget(sampling_total)
    sweep = []
    for step in range(1, 101):
        alpha2 = step / 100
        try:
            sweep.append((alpha2, total_gm(plan_for_alpha2(alpha2, units, devices, budget))))
        except Unreachable:
            sweep.append((alpha2, math.inf))
    best_alpha2 = min(sweep, key=lambda entry: (entry[1], entry[0]))[0]
    plan = plan_for_alpha2(best_alpha2, units, devices, budget)

    # SS_COLD CHECK
    for stage in plan:
        crossover_ss = stage.crossover * devices.gm1_ss_ratio / 1.1
        pole_ss = scaling.second_pole(stage.gm2 * devices.gm2_ss_ratio, stage.load * 1.1, stage.c1,
                                      stage.cc * 1.1)
        stage.extra["crossover_ss_hz"] = crossover_ss / (2 * math.pi)
        stage.extra["step_error_ss"] = abs(scaling.step_error(crossover_ss, pole_ss, SETTLE_TIME))

    return {
        "alpha1": alpha1,
        "alpha1_unclamped": scaling.alpha1_unclamped(sampling_budget(), stages, CU1, NOISE_TEMP_C),
        "alpha2": best_alpha2,
        "units": units,
        "plan": plan,
        "sweep": sweep,
        "sampling_noise": sampling_total,
        "amplifier_budget": budget,
        "amplifier_noise": scaling.amplifier_noise(plan[0].gm1, best_alpha2, [s.beta for s in plan],
                                                   [2 * math.pi * CROSSOVER_HZ] * stages, NOISE_TEMP_C),
    }
