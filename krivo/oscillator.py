from pathlib import Path

import numpy as np

from krivo import measure, spice


def kick(plus, minus, current=12e-3, name="ikick"):
    """Current pulse that starts the tank near its settled amplitude; it is zero after 50 ps."""
    return f"{name} {minus} {plus} pwl(0 0 10p {current:g} 40p {current:g} 50p 0)\n"


def initial_conditions(values):
    if not values:
        return ""
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()) + "\n"


def transient(header, netlist, body, folder, name, ic, probes, length, step, alters=(), currents=()):
    """One or more transients from the same .ic state; returns a table a run.

    Each entry of alters is a list of ngspice commands (alter, alterparam) applied before its run.
    currents names voltage sources whose currents are written too.
    """
    folder = Path(folder)
    vectors = " ".join([f"v({node})" for node in probes] + [f"i({source})" for source in currents])
    control = ["set wr_singlescale", "set wr_vecnames", "option method=trap"]
    cases = list(alters) or [[]]
    for index, commands in enumerate(cases):
        control += list(commands)
        control.append(f"tran {step:.6e} {length:.6e} 0 {step:.6e}")
        control.append(f"wrdata {name}_{index}.txt {vectors}")
        control.append("destroy all")
    deck = (f"{name}\n{header}{netlist}{body}{initial_conditions(ic)}"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    spice.run(deck, folder, name)
    return [spice.read_table(folder / f"{name}_{index}.txt") for index in range(len(cases))]


def code_frequencies(header, netlist, body, folder, name, ic, codes, vdd, length, step, t_start):
    """{code: Hz} of the tank at each band code, one run a code in one deck from the same .ic state.

    body drives the four band bits from sources vb0 to vb3, which each run sets by alter.
    """
    alters = [[f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)] for code in codes]
    tables = transient(header, netlist, body, folder, name, ic, ["tankp", "tankn"], length, step, alters)
    return {code: tone(table, "tankp", "tankn", t_start)[0] for code, table in zip(codes, tables)}


def tone(table, plus, minus, t_start):
    """Frequency from rising zero crossings of the differential swing, and the single-ended amplitude."""
    t = table["time"]
    swing = table[f"v({plus})"] - table[f"v({minus})"]
    frequency = measure.frequency(t, swing, 0.0, t_start=t_start)
    window = t >= t_start
    amplitude = 0.25 * (np.ptp(table[f"v({plus})"][window]) + np.ptp(table[f"v({minus})"][window]))
    return frequency, amplitude


def drift(table, node, t_start):
    """Slope of a node over the window, in V/s, by a straight-line fit."""
    t = table["time"]
    window = t >= t_start
    return float(np.polyfit(t[window], table[f"v({node})"][window], 1)[0])


# A run whose tank amplitude differs from the newest run's by more than this share was taken in
# another state of the core (the first run starts its follow nodes at their guesses), so it is no
# partner for the secant.
AMPLITUDE_MATCH = 0.1


def secant(points, low, high, amplitudes=None):
    """Next guess from the (value, drift) points, kept within [low, high].

    Once the drift has changed sign, the newest point of each sign is used (false position), because
    the drift of a class-C core bends sharply where its amplitude collapses and a plain secant through
    two points on one side can overshoot far past the root. With amplitudes, one a point, a point
    whose tank amplitude is more than AMPLITUDE_MATCH away from the newest point's is left out, unless
    no earlier point matches.
    """
    x1, y1 = points[-1]
    earlier = list(points[:-1])
    if amplitudes is not None:
        if len(amplitudes) != len(points):
            raise ValueError(f"{len(amplitudes)} amplitudes for {len(points)} points")
        newest = amplitudes[-1]
        matching = [point for point, amplitude in zip(points[:-1], amplitudes[:-1])
                    if abs(amplitude - newest) <= AMPLITUDE_MATCH * abs(newest)]
        if matching:
            earlier = matching
    other = [(x, y) for x, y in earlier if (y > 0) != (y1 > 0)]
    x0, y0 = other[-1] if other else earlier[-1]
    value = x1 if y1 == y0 else x1 - y1 * (x1 - x0) / (y1 - y0)
    return float(np.clip(value, low, high))


# The search ends once the tank is within 0.5 MHz of its settled frequency, the tuning fit's own
# resolution at 200 steps a cycle and half of the 1 MHz that the loop preset allows.
SETTLED_HZ = 0.5e6


# Each run of the search: 50 ns at 50 trap steps a cycle of the frequency guess.
SETTLE_LENGTH = 50e-9
SETTLE_STEPS = 50
SETTLE_FREQUENCY = 6e9


def run_step(frequency=SETTLE_FREQUENCY, steps=SETTLE_STEPS):
    """Fixed trap step of a settle run: steps a cycle of the frequency guess."""
    return 1.0 / (frequency * steps)


def settle(header, netlist, body, folder, search, follow, tank=("tankp", "tankn"), runs=6, length=SETTLE_LENGTH,
           steps=SETTLE_STEPS, frequency=SETTLE_FREQUENCY, name="settle", currents=(), kick_current=12e-3,
           tolerance=SETTLED_HZ):
    """Settled state of the slow nodes by a secant search over at least three and at most `runs` short runs.

    search is (node, first guess, second guess) for the node driven by a slow integrator, whose drift
    must vanish. follow maps each other slow node to (guess, source): the node starts each run at its
    guess, and later runs start it where the mean of source (the node itself or the node that sets it)
    over the second half of the last two runs points at the new search value. body carries no kick,
    because each run adds its own, scaled so that the tank starts at the amplitude of the run before.

    The residual is the last run's distance from the settled frequency, from a line through the last
    two runs, and a search still above tolerance after `runs` runs raises SimulationError. Returns the
    .ic values, the kick current, the frequency and amplitude of the last run (with its table), the
    residual in Hz, the last drift in V/s, the number of runs and the search history.
    """
    if runs < 3:
        raise ValueError("the secant search needs at least three runs")
    node, first, second = search
    ic = {key: guess for key, (guess, source) in follow.items()}
    probes = list(tank) + [node] + sorted({source for guess, source in follow.values()})
    step = run_step(frequency, steps)
    t_start = length / 2
    points = []
    means = []
    history = []
    value = first
    residual = float("inf")
    for index in range(runs):
        ic[node] = value
        table, reading = settle_run(header, netlist, body, folder, f"{name}{index}", node, ic, probes, kick_current,
                                    tank, length, step, currents)
        rate, amplitude = reading["drift"], reading["amplitude"]
        history.append(reading)
        points.append((value, rate))
        means.append({key: float(np.mean(table[f"v({source})"][table["time"] >= t_start]))
                      for key, (guess, source) in follow.items()})
        kick_current *= float(np.clip(amplitude / start_amplitude(table, tank), 0.3, 3.0))
        if index == 0:
            value = second
        else:
            # Keep a wild secant step inside the bracket of the guesses widened by 0.3 V.
            value = secant(points, min(first, second) - 0.3, max(first, second) + 0.3,
                           [run["amplitude"] for run in history])
            residual = residual_frequency(history)
        ic.update(predict(points, means, value))
        if index >= 2 and residual <= tolerance:
            break
    if residual > tolerance:
        raise spice.SimulationError(
            f"{folder}: the settled-state search moves the tank {residual / 1e6:.3f} MHz after {len(history)} runs "
            f"(bound {tolerance / 1e6:.3f} MHz, last {node} drift {history[-1]['drift'] * 1e-6:.4g} V/us)")
    ic[node] = float(value)
    return {"ic": ic, "kick": kick_current, "frequency": history[-1]["frequency"],
            "amplitude": history[-1]["amplitude"], "history": history, "table": table, "t_start": t_start,
            "residual_hz": residual, "drift_v_per_s": history[-1]["drift"], "runs": len(history)}


def settle_run(header, netlist, body, folder, name, node, ic, probes, kick_current, tank, length, step, currents=()):
    """One run of a settled-state search: the table and its reading of the search node's drift over the second
    half, the tank's frequency and amplitude there, the node's starting value and the kick."""
    deck = body + kick(tank[0], tank[1], kick_current)
    table = transient(header, netlist, deck, folder, name, ic, probes, length, step, currents=currents)[0]
    t_start = length / 2
    f, amplitude = tone(table, tank[0], tank[1], t_start)
    return table, {"value": ic[node], "drift": drift(table, node, t_start), "frequency": f, "amplitude": amplitude,
                   "kick": kick_current}


def settled_along(history, reading):
    """(frequency, correction) of a nearby deck at zero drift, from one run along a settled search's line.

    history is the settled search of a deck; reading is one run of a slightly changed deck (a stepped
    source), started from that search's settled state. The run's drift is brought to zero with the
    slopes of frequency and drift against the search value that the last two runs of history give, one
    Newton step on the same line that settled_frequency draws. The correction is the step in Hz.
    """
    if len(history) < 2:
        raise ValueError("the slopes need two runs of the search")
    (x0, y0, f0), (x1, y1, f1) = [(run["value"], run["drift"], run["frequency"]) for run in history[-2:]]
    if x1 == x0 or y1 == y0:
        raise ValueError("the last two runs give no line")
    correction = -reading["drift"] * (f1 - f0) / (y1 - y0)
    return float(reading["frequency"] + correction), float(correction)


def settled_frequency(history):
    """(frequency, search value) where the drift vanishes, by a line through the last two runs.

    A last run without drift is itself settled. Fewer than two runs, two runs at one value, or two with
    one drift give no line and fail.
    """
    if len(history) < 2:
        raise ValueError("a settled frequency needs two runs")
    (x0, y0, f0), (x1, y1, f1) = [(run["value"], run["drift"], run["frequency"]) for run in history[-2:]]
    if y1 == 0:
        return float(f1), float(x1)
    if x1 == x0 or y1 == y0:
        raise ValueError("the last two runs give no line")
    root = x1 - y1 * (x1 - x0) / (y1 - y0)
    return float(f1 + (f1 - f0) / (x1 - x0) * (root - x1)), float(root)


def residual_frequency(history):
    """Distance in Hz from the last run to its settled frequency; runs that give no line give no bound."""
    try:
        frequency, _ = settled_frequency(history)
    except ValueError:
        return float("inf")
    return abs(frequency - history[-1]["frequency"])


def start_amplitude(table, tank, window=(0.1e-9, 0.6e-9)):
    """Single-ended amplitude just after the kick."""
    t = table["time"]
    inside = (t >= window[0]) & (t <= window[1])
    return 0.25 * float(np.ptp(table[f"v({tank[0]})"][inside] - table[f"v({tank[1]})"][inside]))


def predict(points, means, value):
    """Follow-node values at a new search value, by a line through the last two runs."""
    if len(means) < 2 or points[-1][0] == points[-2][0]:
        return dict(means[-1])
    (x0, _), (x1, _) = points[-2], points[-1]
    weight = (value - x1) / (x1 - x0)
    return {key: means[-1][key] + weight * (means[-1][key] - means[-2][key]) for key in means[-1]}
