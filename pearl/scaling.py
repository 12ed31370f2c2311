import math

BOLTZMANN = 1.380649e-23
STAGE_GAIN = 4.0
UNITS_SAMPLED = 4


def kt(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


# EQUATION 1

def unit_caps(alpha1, stages, cu1, floor):
    return [max(alpha1 ** n * cu1, floor) for n in range(stages)]


def sampling_noise(alpha1, stages, cu1, floor, temp_c):
    """Equation 1, differential, with each stage at the unit size that is built."""
    total = 0.0
    for n, unit in enumerate(unit_caps(alpha1, stages, cu1, floor)):
        gain_in = STAGE_GAIN ** n
        total += 2 * kt(temp_c) / (UNITS_SAMPLED * unit) / gain_in ** 2
    return total


def solve_alpha1(budget, stages, cu1, floor, temp_c):
    """Smallest alpha1 whose built capacitors meet the budget.

    Below floor/cu1 every later stage is clamped and nothing changes, so the search starts there.
    """
    low = floor / cu1
    if sampling_noise(low, stages, cu1, floor, temp_c) <= budget:
        return low
    high = 1.0
    if sampling_noise(high, stages, cu1, floor, temp_c) > budget:
        raise ValueError("the kT/C budget cannot be met even without scaling")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if sampling_noise(middle, stages, cu1, floor, temp_c) <= budget:
            high = middle
        else:
            low = middle
    return high


def alpha1_unclamped(budget, stages, cu1, temp_c):
    """The same search without the floor, to show how far the floor moves the answer."""
    return solve_alpha1(budget, stages, cu1, 1e-30, temp_c)


# EQUATION 2

def amplifier_noise(gm1, alpha2, betas, omegas, temp_c):
    """Equation 2: input-referred noise of the amplifiers, gm1 of stage n being alpha2^(n-1) gm1."""
    total = 0.0
    for n, (beta, omega) in enumerate(zip(betas, omegas)):
        gain_out = STAGE_GAIN ** (n + 1)
        total += 16 * kt(temp_c) * omega / (3 * beta ** 2 * alpha2 ** n * gm1) / gain_out ** 2
    return total


def gm1_for_noise(budget, alpha2, betas, omegas, temp_c):
    return amplifier_noise(1.0, alpha2, betas, omegas, temp_c) / budget


# EQUATION 3

def second_pole(gm2, load, c1, cc):
    """Non-dominant pole of the Miller two-stage amplifier, first-stage output capacitance included."""
    return gm2 / (load + c1 + c1 * load / cc)


def phase_margin(crossover, gm2, load, c1, cc):
    return 90.0 - math.degrees(math.atan(crossover / second_pole(gm2, load, c1, cc)))


def gm2_for_margin(margin_deg, crossover, load, c1, cc):
    return crossover * (load + c1 + c1 * load / cc) / math.tan(math.radians(90.0 - margin_deg))


def diff_crossover(beta, gm1, cc):
    return beta * gm1 / cc


def cm_crossover(sense_gain, gm_cm, cc):
    return sense_gain * gm_cm / cc


# STEP ERROR

def step_error(crossover, pole, time):
    """Remaining fraction of a step at the given time for the loop crossover/s/(1 + s/pole)."""
    natural = math.sqrt(crossover * pole)
    damping = 0.5 * math.sqrt(pole / crossover)
    if abs(damping - 1.0) < 1e-9:
        return (1 + natural * time) * math.exp(-natural * time)
    if damping < 1.0:
        ringing = natural * math.sqrt(1 - damping ** 2)
        envelope = math.exp(-damping * natural * time)
        return envelope * (math.cos(ringing * time) + damping / math.sqrt(1 - damping ** 2) * math.sin(ringing * time))
    root = natural * math.sqrt(damping ** 2 - 1)
    fast = damping * natural + root
    slow = damping * natural - root
    return (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)
