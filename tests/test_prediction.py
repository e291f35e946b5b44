"""The sizing flow's predictions against sign-off values: reading both, the differences and the exit status."""

import json
from pathlib import Path

import pytest

from kranpath import prediction

CASES = Path(__file__).resolve().parent / "cases" / "prediction"


def test_differences_at_every_point():
    rows = prediction.compare(prediction.read_predicted(CASES / "sizing.json"),
                              prediction.read_measured(CASES / "values.csv"))
    assert [(row["corner"], row["flo"]) for row in rows] == [("ss_hot", 1500000000), ("tt", 1500000000)]
    ss_hot = rows[0]
    assert ss_hot["error"]["gain_db"] == pytest.approx(0.5)
    assert ss_hot["error"]["sel_db"] == pytest.approx(0.5)
    assert ss_hot["error"]["idd_ma"] == pytest.approx(0.1)
    # the mismatch samples and other rows are left out
    assert set(ss_hot["measured"]) == {"gain_db", "sel_db", "idd_ma"}


def with_gain(tmp_path, gain):
    rec = json.loads((CASES / "sizing.json").read_text())
    rec["sizing"]["predicted"]["tt 1.5 GHz"]["gain_db"] = gain
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(rec))
    return path


def test_just_past_the_proof_fails(tmp_path, capsys):
    # measured 15.0 dB: 17.0 is within 2 dB, 17.01 is not
    assert prediction.main([str(with_gain(tmp_path, 17.0)), str(CASES / "values.csv")]) == 0
    assert prediction.main([str(with_gain(tmp_path, 17.01)), str(CASES / "values.csv")]) == 1
    assert "over the 2 dB of the proof: 1" in capsys.readouterr().out
    # the sense of the difference does not matter
    assert prediction.main([str(with_gain(tmp_path, 12.99)), str(CASES / "values.csv")]) == 1


def test_goal_is_counted(tmp_path, capsys):
    prediction.main([str(with_gain(tmp_path, 16.01)), str(CASES / "values.csv")])
    assert "Over the 1 dB goal: 1 of 4 figures" in capsys.readouterr().out


def test_missing_and_garbled_inputs(tmp_path, capsys):
    assert prediction.main([str(tmp_path / "none.json"), str(CASES / "values.csv")]) == 2
    assert "no sizing record" in capsys.readouterr().err
    assert prediction.main([str(CASES / "sizing.json"), str(tmp_path / "none.csv")]) == 2
    assert "run signoff run first" in capsys.readouterr().err

    # a build without the sizing flow has no predictions
    (tmp_path / "study.json").write_text(json.dumps({"sizing": {"flow": "none"}}))
    with pytest.raises(prediction.PredictionError, match="holds no predictions"):
        prediction.read_predicted(tmp_path / "study.json")

    # an unreadable place or value
    (tmp_path / "bad.csv").write_text("row,where,value,unit,netlist\nsel_db,tt at 1.5 GHz,12.0,dB,layout\n")
    with pytest.raises(prediction.PredictionError, match="cannot read where"):
        prediction.read_measured(tmp_path / "bad.csv")
    (tmp_path / "bad.csv").write_text("row,where,value,unit,netlist\nsel_db,tt flo=1.5e9,twelve,dB,layout\n")
    with pytest.raises(prediction.PredictionError, match="cannot read 'twelve'"):
        prediction.read_measured(tmp_path / "bad.csv")
    (tmp_path / "bad.csv").write_text("name,value\nsel_db,12\n")
    with pytest.raises(prediction.PredictionError, match="expected the columns"):
        prediction.read_measured(tmp_path / "bad.csv")


def test_a_point_that_signoff_did_not_measure(tmp_path):
    text = (CASES / "values.csv").read_text().replace("sel_db,ss_hot flo=1500000000.0,11.6,dB,layout\n", "")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(prediction.PredictionError, match="no sel_db at ss_hot, 1.5 GHz"):
        prediction.compare(prediction.read_predicted(CASES / "sizing.json"),
                           prediction.read_measured(tmp_path / "values.csv"))
