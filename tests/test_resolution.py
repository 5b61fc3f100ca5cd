import json

import pytest

from vicorner import characterise, cli, netlist

CELL = "sky130_fd_sc_hd__dfxtp_4"


def stand_in(monkeypatch, frame_change, lead_change, spread=0.19):
    """characterise.run answering each item of the resolution command with the given changes."""

    def run(items, job, jobs=1, progress=None, pool=None):
        outcomes = []
        for item in items:
            if item.kind == "resolution":
                values = {name: 100.0 + (spread if name == "step halved" else 0.0)
                          for name, _, _ in characterise.RESOLUTION_VARIANTS}
                entries = [{"test": test, "level": level, "values_ps": values, "errors": {}, "spread_ps": spread}
                           for test in characterise.KINDS for level in characterise.LEVELS]
            elif item.kind == "lead":
                entries = [{"level": 1, "side_state": {}, "lead_ns": 3.0, "d_ref_ns": {"1": 0.3, "2": 0.30001},
                            "errors": {}, "change_ps": 0.01}]
            else:
                values = {"base": -370.0, "frame doubled": -370.0 - frame_change,
                          "data lead doubled": -370.0 - lead_change}
                entries = [{"test": "hold", "level": 1, "side_state": {}, "values_ps": values, "errors": {},
                            "change_ps": frame_change, "lead_change_ps": lead_change}]
            outcomes.append(characterise.Outcome(item, values=[entries]))
        return outcomes

    monkeypatch.setattr(characterise, "run", run)
    monkeypatch.setattr(netlist, "build", lambda *args, **kwargs: None)


@pytest.mark.parametrize("frame_change, lead_change, code", [
    (0.25, 0.25, 0), (0.44, 0.0, 0), (0.0, 0.44, 0), (0.5, 0.0, 1), (0.0, 0.5, 1),
])
def test_the_command_fails_on_a_frame_or_data_lead_past_one_step_plus_the_resolution(
        monkeypatch, tmp_path, capsys, frame_change, lead_change, code):
    stand_in(monkeypatch, frame_change, lead_change)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    report = tmp_path / "resolution.md"
    assert cli.main(["resolution", "dfxtp_4", "--corner", "tt_025C_1v80", "--markdown", str(report)]) == code
    text = report.read_text()
    assert "Frame doubled:" in text and "Data lead doubled:" in text
    assert f"| dfxtp_4 | D | 1.5 | 1.5 | hold | 1 | none | -370.00 |" in text
    written = json.loads((tmp_path / "build" / "reports" / "resolution_tt_025C_1v80.json").read_text())
    assert written["worst_ps"] == {CELL: 0.19}
    assert [passed for _, _, passed in written["data_lead_verdicts"]] == [lead_change <= 0.44]
    assert [passed for _, _, passed in written["frame_verdicts"]] == [frame_change <= 0.44]


def test_an_unknown_resolution_fails_the_command(monkeypatch, tmp_path):
    stand_in(monkeypatch, 0.0, 0.0, spread=None)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["resolution", "dfxtp_4", "--corner", "tt_025C_1v80"]) == 1
