import json

import pytest

from uvdrop.errors import UvdropError
from uvdrop.psij import report

PARAMETERS = dict(gm_p=1e-4, gm_n=2e-4, gds_p=1e-5, gds_n=2e-5, cgd=1e-16, cgs_p=2e-16, cgs_n=3e-16, cds_p=4e-17, cds_n=5e-17)
PAPER = dict(d_real=1e-5, d_imag=1e-15, l_real=-3e-4, l_imag=1e-16, u_imag=1e-16, b_supply_real=1e-4, b_supply_imag=1e-16, b_ground_real=2e-4, b_ground_imag=2e-16)


def chain_result(bits=127, step=1e-12):
    psij = {
        "ngspice": {"rise": {"20": 1.5, "40": 3.1, "60": 4.9}, "fall": {"20": 1.6, "40": 3.2, "60": 5.0}},
        "edge_resolved": {"rise": {"20": 1.4, "40": 2.9, "60": 4.4}, "fall": {"20": 1.55, "40": 3.1, "60": 4.9}},
        "frozen": {"rise": {"20": 1.1, "40": 2.3, "60": 3.4}, "fall": {"20": 2.0, "40": 4.0, "60": 6.1}},
    }
    judged = {
        direction: {"small_signal": [20, 40, 60], "breakdown": None, "worst_amplitude": 60, "bound_ratio": 0.68, "frozen_worst_amplitude": 60, "frozen_ratio": 2.0}
        for direction in ("rise", "fall")
    }
    parts = {"trajectory": 1.0, "extraction": 7.0, "stamping": 6.0, "superposition": 0.1}
    tables = {"admittance": {"1": PARAMETERS, "2": PARAMETERS}, "operating_points": {"1": PARAMETERS, "2": PARAMETERS}, "paper": {"1": PAPER, "2": PAPER}}
    extraction = {"frequency": 1e9, "fallbacks": 0, "fallback_methods": {}, "quasi_static": {"error": 2e-5}}
    return {
        "command": f"uvdrop psij chain --corner tt_700mv_25c --bits {bits}", "commit": "abc1234", "date": "2026-12-21",
        "corner": "tt_700mv_25c", "bits": bits, "load": 7.8e-15, "max_step": step, "psij_ps": psij, "judged": judged,
        "cpu_seconds": {"reference": 550.0, "model": 14.1, "model_parts": parts}, "speedup": 39.0,
        "coefficients": {"rise": tables, "fall": tables}, "samples": {"rise": 123, "fall": 124},
        "extraction": {"rise": extraction, "fall": extraction},
    }


def write_inputs(folder, step=1e-12, chosen=1e-12):
    paths = {name: folder / f"{name}.json" for name in ("chain", "zero", "study", "budget")}
    paths["chain"].write_text(json.dumps(chain_result(step=step)))
    paths["budget"].write_text(json.dumps(chain_result(bits=1000, step=step)))
    paths["zero"].write_text(json.dumps({"command": "uvdrop psij zero --corner tt_700mv_25c", "commit": "abc1234", "date": "2026-12-21", "shift": 0.01,
                                         "rows": [["supply", "rise", -57.8, -56.1, 0.031]]}))
    row = {"max_step": 1e-12, "cpu_seconds": {"0": 50.0, "20": 51.0}, "worst_crossing": {"0": 2e-14, "20": 3e-14}, "worst_tie": {"20": 1e-14}}
    paths["study"].write_text(json.dumps({"command": "uvdrop psij study --corner tt_700mv_25c", "commit": "abc1234", "date": "2026-12-21", "corner": "tt_700mv_25c", "rows": [row], "chosen_step": chosen, "reference_step": 1e-13, "reference_reltol": 1e-4, "bits": 127, "bound": 1e-13}))
    return paths


def test_report_names_its_runs_and_gives_every_section(tmp_path):
    paths = write_inputs(tmp_path)
    out = tmp_path / "psij.md"

    report.write(paths["chain"], paths["zero"], [paths["study"]], paths["budget"], out, tmp_path / "psij.png", "uvdrop psij report")

    text = out.read_text()
    assert "`uvdrop psij chain --corner tt_700mv_25c --bits 127` at commit abc1234 on 2026-12-21" in text
    for heading in ("## PSIJ against amplitude", "## Zero frequency", "## Coefficients at t_m", "## Extraction", "## Step study", "## Speed"):
        assert heading in text
    assert "| 60 | 4.900 | 81.7 | small-signal | 4.400 | -10.2% | 0.68 |" in text
    assert (tmp_path / "psij.png").stat().st_size > 0


def test_report_refuses_a_chain_run_at_another_step_or_a_missing_input(tmp_path):
    paths = write_inputs(tmp_path, step=2e-12)
    with pytest.raises(UvdropError, match="the least that the step studies chose"):
        report.write(paths["chain"], paths["zero"], [paths["study"]], paths["budget"], tmp_path / "psij.md", tmp_path / "psij.png", "uvdrop psij report")

    paths = write_inputs(tmp_path)
    paths["zero"].write_text(json.dumps({"rows": []}))
    with pytest.raises(UvdropError, match="lacks command"):
        report.write(paths["chain"], paths["zero"], [paths["study"]], paths["budget"], tmp_path / "psij.md", tmp_path / "psij.png", "uvdrop psij report")
    assert not (tmp_path / "psij.md").exists()


def test_runs_must_take_the_least_step_that_the_studies_chose(tmp_path):
    paths = write_inputs(tmp_path)
    corner = chain_result()
    corner["corner"] = "ss_560mv_100c"
    corner_path = tmp_path / "ss_560mv_100c.json"
    corner_path.write_text(json.dumps(corner))
    study = json.loads(paths["study"].read_text())
    study.update(corner="ss_560mv_100c", chosen_step=2e-12)
    study_path = tmp_path / "study_ss.json"
    study_path.write_text(json.dumps(study))
    out = tmp_path / "psij.md"

    report.write(paths["chain"], paths["zero"], [paths["study"], study_path], paths["budget"], out, tmp_path / "psij.png", "uvdrop psij report", [corner_path])

    text = out.read_text()
    assert "| ss_560mv_100c | 7.800 | 20 to 60 / 20 to 60 | 0.68 at 60 mV | 0.68 at 60 mV | 2.00 / 2.00 |" in text
    assert "### ss_560mv_100c" in text and "The reference transients run at 1 ps, the least of the chosen steps" in text

    for first, second in ((1e-12, 0.5e-12), (0.5e-12, 1e-12)):
        study["chosen_step"] = first
        study_path.write_text(json.dumps(study))
        other = json.loads(paths["study"].read_text())
        other["chosen_step"] = second
        other_path = tmp_path / "study_other.json"
        other_path.write_text(json.dumps(other))
        with pytest.raises(UvdropError, match="not 0.5 ps, the least"):
            report.write(paths["chain"], paths["zero"], [other_path, study_path], paths["budget"], out, tmp_path / "psij.png", "uvdrop psij report", [corner_path])


def test_amplitude_span_lists_amplitudes_that_do_not_follow_one_another():
    assert report.amplitude_span([60, 20, 40]) == "20 to 60"
    assert report.amplitude_span([20, 40, 80]) == "20, 40, 80"
