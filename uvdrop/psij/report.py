from pathlib import Path

from .. import files
from ..errors import UvdropError
from .coefficients import PARAMETERS
from .judge import BOUND_FLOOR_PS, BOUND_SHARE, DIRECTIONS, SMALL_SIGNAL_SPREAD

PARAMETER_UNITS = {
    "gm_p": ("gm p", "µS", 1e6),
    "gm_n": ("gm n", "µS", 1e6),
    "gds_p": ("gds p", "µS", 1e6),
    "gds_n": ("gds n", "µS", 1e6),
    "cgd": ("Cgd", "aF", 1e18),
    "cgs_p": ("Cgs p", "aF", 1e18),
    "cgs_n": ("Cgs n", "aF", 1e18),
    "cds_p": ("Cds p", "aF", 1e18),
    "cds_n": ("Cds n", "aF", 1e18),
}
PAPER_UNITS = {
    "d_real": ("d real", "µS", 1e6),
    "d_imag": ("d imag", "aF", 1e18),
    "l_real": ("l real", "µS", 1e6),
    "l_imag": ("l imag", "aF", 1e18),
    "u_imag": ("u imag", "aF", 1e18),
    "b_supply_real": ("b supply real", "µS", 1e6),
    "b_supply_imag": ("b supply imag", "aF", 1e18),
    "b_ground_real": ("b ground real", "µS", 1e6),
    "b_ground_imag": ("b ground imag", "aF", 1e18),
}
STAGE_CELLS = ("INVx1", "INVx2", "INVx4", "INVx8")
EDGE_NAMES = {"rise": "Rising", "fall": "Falling"}


def _read(path, what, keys):
    data = files.read_json(path, what)
    missing = [key for key in keys if not isinstance(data, dict) or key not in data]
    if missing:
        raise UvdropError(f"{path} is no {what}: it lacks {', '.join(missing)}")
    return data


def read_chain(path):
    return _read(path, "result of uvdrop psij chain", ("command", "commit", "date", "corner", "psij_ps", "judged", "cpu_seconds", "coefficients"))


def _percent(value, reference):
    return f"{100 * (value / reference - 1):+.1f}%"


def amplitude_table(result, direction):
    found = result["psij_ps"]
    judged = result["judged"][direction]
    inside = {int(amplitude) for amplitude in judged["small_signal"]}
    ngspice = found["ngspice"][direction]
    first = ngspice.get("20")
    lines = [
        "| Amplitude (mV) | ngspice (ps) | ngspice per volt (ps/V) | Class | Edge-resolved (ps) | Error | Bound ratio | Frozen at t_m (ps) | Error |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for amplitude in sorted(ngspice, key=int):
        measured = ngspice[amplitude]
        resolved = found["edge_resolved"][direction][amplitude]
        frozen = found["frozen"][direction][amplitude]
        share = abs(resolved - measured) / max(BOUND_SHARE * measured, BOUND_FLOOR_PS)
        kind = "small-signal" if int(amplitude) in inside else "large-signal"
        per_volt = measured / (int(amplitude) / 1000)
        lines.append(
            f"| {amplitude} | {measured:.3f} | {per_volt:.1f} | {kind} | {resolved:.3f} | {_percent(resolved, measured)} | "
            f"{share:.2f} | {frozen:.3f} | {_percent(frozen, measured)} |"
        )
    if first is None:
        raise UvdropError("the chain result holds no ngspice PSIJ at 20 mV")
    return lines


def coefficient_table(values, units):
    names = list(units)
    lines = ["| Stage | " + " | ".join(f"{units[name][0]} ({units[name][1]})" for name in names) + " |", "| --- |" + " --- |" * len(names)]
    for stage in sorted(values, key=int):
        row = values[stage]
        cells = [f"{row[name] * units[name][2]:.4g}" for name in names]
        lines.append(f"| {stage} {STAGE_CELLS[int(stage) - 1]} | " + " | ".join(cells) + " |")
    return lines


def zero_table(zero):
    lines = ["| Rail | Output edge | Edge-resolved model (ps/V) | ngspice (ps/V) | Error |", "| --- | --- | --- | --- | --- |"]
    for rail, direction, model, measured, error in zero["rows"]:
        lines.append(f"| {rail} | {direction} | {model:.2f} | {measured:.2f} | {100 * error:+.1f}% |")
    return lines


def study_lines(study):
    amplitudes = sorted(study["rows"][0]["worst_crossing"], key=int)
    noisy = [amplitude for amplitude in amplitudes if int(amplitude)]
    head = ["Largest step (ps)"] + [f"CPU at {amplitude} mV (s)" for amplitude in amplitudes]
    head += [f"Worst crossing at {amplitude} mV (ps)" for amplitude in amplitudes]
    head += [f"Worst TIE at {amplitude} mV (ps)" for amplitude in noisy]
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for row in study["rows"]:
        cells = [f"{row['max_step'] * 1e12:g}"] + [f"{row['cpu_seconds'][amplitude]:.1f}" for amplitude in amplitudes]
        cells += [f"{row['worst_crossing'][amplitude] * 1e12:.4f}" for amplitude in amplitudes]
        cells += [f"{row['worst_tie'][amplitude] * 1e12:.4f}" for amplitude in noisy]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def plot(result, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, direction in zip(axes, DIRECTIONS):
        for name, label, style in (("ngspice", "ngspice", "o-"), ("edge_resolved", "edge-resolved model", "s--"), ("frozen", "frozen at t_m", "^:")):
            values = result["psij_ps"][name][direction]
            amplitudes = sorted(values, key=int)
            axis.plot([int(amplitude) for amplitude in amplitudes], [values[amplitude] for amplitude in amplitudes], style, label=label)
        axis.set_title(f"{EDGE_NAMES[direction].lower()} output edges")
        axis.set_xlabel("peak-to-peak amplitude on each rail (mV)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("PSIJ (ps)")
    axes[0].legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def amplitude_span(amplitudes):
    """Amplitudes in mV as a span where they follow one another 20 mV apart, else listed."""
    amplitudes = sorted(int(amplitude) for amplitude in amplitudes)
    if amplitudes == list(range(amplitudes[0], amplitudes[-1] + 1, 20)):
        return f"{amplitudes[0]} to {amplitudes[-1]}"
    return ", ".join(str(amplitude) for amplitude in amplitudes)


def corner_lines(results, step):
    """The bench at the other corners."""
    lines = [
        "## Other corners",
        "",
        f"The same bench ran at each other corner with the same largest step of {step * 1e12:g} ps. Each row names its run. "
        "signoff/psij.toml holds the first corner only, so these runs are the project's own and are not signed off.",
        "",
        "| Corner | Load (fF) | Small-signal rising / falling (mV) | Worst bound ratio rising | Worst bound ratio falling | Frozen ratio rising / falling | Run |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for result in results:
        judged = result["judged"]
        spans = " / ".join(amplitude_span(judged[direction]["small_signal"]) for direction in DIRECTIONS)
        worst = [f"{judged[direction]['bound_ratio']:.2f} at {judged[direction]['worst_amplitude']} mV" for direction in DIRECTIONS]
        frozen = " / ".join(f"{judged[direction]['frozen_ratio']:.2f}" for direction in DIRECTIONS)
        lines.append(
            f"| {result['corner']} | {result['load'] * 1e15:.3f} | {spans} | {worst[0]} | {worst[1]} | {frozen} | "
            f"`{result['command']}` at {result['commit']} on {result['date']} |"
        )
    return lines + [""]


def step_in_use(studies, results):
    """The least of the studies' chosen steps, which every run must have taken."""
    if not studies:
        raise UvdropError("no step study to take the reference's largest step from")
    unchosen = [study["corner"] for study in studies if study["chosen_step"] is None]
    if unchosen:
        raise UvdropError(f"the step study at {', '.join(unchosen)} chose no step")
    step = min(study["chosen_step"] for study in studies)
    for result in results:
        if abs(result["max_step"] - step) > 1e-18:
            raise UvdropError(
                f"the run at {result['corner']} took a largest step of {result['max_step'] * 1e12:g} ps, not {step * 1e12:g} ps, "
                "the least that the step studies chose"
            )
    return step


def study_section(studies, step):
    first = studies[0]
    reltol = f"{first['reference_reltol']:.0e}".replace("e-0", "e-")
    lines = [
        "## Step study",
        "",
        f"At each studied corner the {first['bits']}-bit transient ran at each largest step and against a reference at "
        f"{first['reference_step'] * 1e12:g} ps and reltol {reltol}. A corner's chosen step is the largest whose crossings stay within "
        f"{first['bound'] * 1e12:g} ps of the reference's, a fifth of the bound's 0.5 ps floor, at 0 mV and at every amplitude of the "
        f"study. The reference transients run at {step * 1e12:g} ps, the least of the chosen steps, at every corner. CPU seconds depend "
        "on the load of the machine at the time.",
        "",
    ]
    for study in studies:
        lines += [
            f"### {study['corner']}",
            "",
            f"From `{study['command']}` at commit {study['commit']} on {study['date']}.",
            "",
        ] + study_lines(study) + ["", f"Chosen largest step: {study['chosen_step'] * 1e12:g} ps.", ""]
    return lines


def write(chain_path, zero_path, study_paths, budget_path, out, plot_path, command, corner_paths=()):
    result = read_chain(chain_path)
    zero = _read(zero_path, "result of uvdrop psij zero", ("command", "rows", "shift"))
    keys = ("command", "commit", "date", "corner", "rows", "chosen_step", "reference_step", "reference_reltol", "bits", "bound")
    studies = [_read(path, "step study of the jitter reference", keys) for path in study_paths]
    budget = read_chain(budget_path)
    corner_results = [read_chain(path) for path in corner_paths]
    step = step_in_use(studies, [result, budget, *corner_results])
    corner = result["corner"]
    judged = result["judged"]

    lines = [
        f"<!-- Generated by `{command}` from the results of uvdrop psij; do not edit. -->",
        "",
        "# Jitter model of the INVx1 to INVx8 chain",
        "",
        f"The figures below come from `{result['command']}` at commit {result['commit']} on {result['date']}, at {corner}.",
        f"The zero-frequency comparison comes from `{zero['command']}` at commit {zero.get('commit', 'unknown')} on {zero.get('date', 'unknown')}.",
        "",
        "## Chain and noise",
        "",
        f"INVx1, INVx2, INVx4 and INVx8 of the R flavour (the kit's extracted netlists) are driven by an ideal ramp of 20 ps slew and "
        f"loaded by {result['load'] * 1e15:.3f} fF, twice the measured input capacitance of INVx8. Data run at 1 Gbps with {result['bits']} "
        "PRBS7 bits. Each rail carries the sum of the first eight sine harmonics of a sawtooth, with periods of 3.1 ns on the supply and "
        "4.7 ns on ground, scaled so that the sum's own peak-to-peak equals the amplitude. The ngspice transients ran with a largest step of "
        f"{step * 1e12:g} ps, chosen by the step studies below.",
        "",
        "## PSIJ against amplitude",
        "",
        f"An amplitude is small-signal when ngspice's PSIJ per volt lies within {100 * SMALL_SIGNAL_SPREAD:g}% of its value at 20 mV, decided "
        "from the ngspice results alone and for each edge direction. The bound ratio is |model - ngspice| / max(15% of ngspice, 0.5 ps); the "
        "bound holds at 1 or less and applies to the edge-resolved model at small-signal amplitudes. The frozen model of the paper is shown "
        "beside it with no bound.",
        "",
    ]
    for direction in DIRECTIONS:
        entry = judged[direction]
        if entry["breakdown"] is None:
            breakdown = "Every amplitude of the sweep is small-signal."
        else:
            breakdown = f"The linearisation breaks down at {entry['breakdown']} mV, the first amplitude past the small-signal class."
        lines += [f"### {EDGE_NAMES[direction]} output edges", ""] + amplitude_table(result, direction) + [
            "",
            f"Worst bound ratio {entry['bound_ratio']:.2f} at {entry['worst_amplitude']} mV (frozen model {entry['frozen_ratio']:.2f} at "
            f"{entry['frozen_worst_amplitude']} mV). {breakdown}",
            "",
        ]
    lines += [
        f"The plot of PSIJ against amplitude is written to {plot_path}.",
        "",
        "## Zero frequency",
        "",
        f"The edge-resolved model at zero frequency is compared with one-bit ngspice runs whose supply or ground is held shifted by "
        f"{zero['shift'] * 1000:g} mV. Every row must lie within 10%.",
        "",
    ] + zero_table(zero) + [""]

    lines += [
        "## Coefficients at t_m",
        "",
        "Each stage's small-signal parameters at the output's mid-point, summed over its transistors, from the AC analysis of each "
        "transistor with its terminals forced to the trajectory (which the model uses) and from BSIM-CMG's operating-point variables "
        "(which it does not, because they are not the whole device Jacobian). The paper's coefficients follow from the AC values; "
        "imaginary parts are given as the capacitance that multiplies jω.",
        "",
    ]
    for direction in DIRECTIONS:
        tables = result["coefficients"][direction]
        lines += [f"### {EDGE_NAMES[direction]} output edge", "", "AC analysis:", ""] + coefficient_table(tables["admittance"], PARAMETER_UNITS)
        lines += ["", "Operating-point variables:", ""] + coefficient_table(tables["operating_points"], PARAMETER_UNITS)
        lines += ["", "The paper's coefficients:", ""] + coefficient_table(tables["paper"], PAPER_UNITS) + [""]

    extraction = result["extraction"]
    lines += [
        "## Extraction",
        "",
        "| Output edge | Samples | AC frequency | Quasi-static error at 10 GHz | Operating-point fallbacks |",
        "| --- | --- | --- | --- | --- |",
    ]
    for direction in DIRECTIONS:
        entry = extraction[direction]
        lines.append(
            f"| {direction} | {result['samples'][direction]} | {entry['frequency'] / 1e9:g} GHz | "
            f"{100 * entry['quasi_static']['error']:.4f}% | {entry['fallbacks']} |"
        )

    lines += [""] + study_section(studies, step)
    if corner_results:
        lines += corner_lines(corner_results, step)

    lines += [
        "## Speed",
        "",
        "CPU seconds of the ngspice transients against those of the model on the same sweep. The model's time counts the one-bit "
        "trajectory, the AC extraction, the stamping and integration of both models and the superposition over every edge and amplitude. "
        "Cached runs count the CPU seconds stored with them. The model's stamping and superposition are Python and slow down when the "
        "machine is loaded, which moves the speed-up of a run.",
        "",
        "| Sweep | Transients (s) | Model (s) | Trajectory | Extraction | Stamping | Superposition | Speed-up |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, entry in ((f"{result['bits']} bits, ten amplitudes", result), (f"{budget['bits']} bits, ten amplitudes", budget)):
        cost = entry["cpu_seconds"]
        part = cost["model_parts"]
        lines.append(
            f"| {name} | {cost['reference']:.0f} | {cost['model']:.1f} | {part['trajectory']:.1f} | {part['extraction']:.1f} | "
            f"{part['stamping']:.1f} | {part['superposition']:.2f} | {entry['speedup']:.0f} |"
        )
    lines += [
        "",
        f"The {budget['bits']}-bit sweep came from `{budget['command']}` at commit {budget['commit']} on {budget['date']}. "
        "Its budget is a speed-up of at least 100.",
        "",
    ]
    files.write_atomic(Path(out), "\n".join(lines) + "\n")
    plot(result, plot_path)
