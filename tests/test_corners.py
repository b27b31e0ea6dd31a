"""Corner coverage check on small hand-written cases."""

import os

import pytest

from lna import corners

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[spec]]
name = "gain"
figure = "sp.gain_db"
[[spec]]
name = "power"
figure = "tran.power_mw"
corners = ["tt"]
[[spec]]
name = "nf_mismatch"
figure = "noise.nf_db"
samples = 2
"""

COMPLETE = """row,where,value,unit,netlist
gain,tt,20,dB,schematic
gain,ss_hot,19,dB,schematic
power,tt,5,mW,schematic
nf_mismatch,tt sample 1,2.4,dB,schematic
nf_mismatch,tt sample 2,2.5,dB,schematic
"""


def run(tmp_path, values, pending=""):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "pending").write_text(pending)
    return corners.main([str(tmp_path / "limits.toml"), str(tmp_path / "values.csv"),
                         str(tmp_path / "pending"), "lna"])


def test_complete_run_passes(tmp_path):
    assert run(tmp_path, COMPLETE) == 0


def test_missing_corner_fails(tmp_path):
    assert run(tmp_path, COMPLETE.replace("gain,ss_hot,19,dB,schematic\n", "")) == 1


def test_missing_sample_fails(tmp_path):
    assert run(tmp_path, COMPLETE.replace("nf_mismatch,tt sample 2,2.5,dB,schematic\n", "")) == 1


def test_empty_value_counts_as_missing(tmp_path):
    assert run(tmp_path, COMPLETE.replace("power,tt,5,", "power,tt,,")) == 1


def test_pending_row_is_skipped(tmp_path):
    values = COMPLETE.replace("gain,ss_hot,19,dB,schematic\n", "")
    assert run(tmp_path, values, "lna:spec:gain   not built yet\n") == 0


def test_garbled_values_fail(tmp_path):
    assert run(tmp_path, "nothing here\n") == 1


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text("")
    assert corners.main([str(tmp_path / "limits.toml"), str(tmp_path / "absent.csv"),
                         str(tmp_path / "pending"), "lna"]) == 1


def test_limits_without_corners_fail(tmp_path):
    with pytest.raises(ValueError, match="corner"):
        corners.expected_places({"spec": []})


def test_own_rows_of_the_including_file_are_checked(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "lna.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "headroom"\n'
                                       'figure = "tran.headroom_v"\n')
    (tmp_path / "values.csv").write_text(COMPLETE + "headroom,tt,0.25,V,schematic\n")
    (tmp_path / "pending").write_text("")
    arguments = [str(tmp_path / "lna.toml"), str(tmp_path / "values.csv"),
                 str(tmp_path / "pending"), "lna"]
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        places = corners.expected_places(corners.read_configuration("lna.toml"))
        print(places)
        assert places["headroom"] == ["tt", "ss_hot"]
        assert places["gain"] == ["tt", "ss_hot"]

        # headroom lacks ss_hot
        assert corners.main(arguments) == 1
    finally:
        os.chdir(cwd)


def test_sampled_row_at_its_own_corner():
    limits = {"corner": [{"name": "tt"}, {"name": "ss_hot"}],
              "spec": [{"name": "margin_mismatch", "samples": 2, "corners": ["ss_hot"]},
                       {"name": "nf_mismatch", "samples": 2}]}
    places = corners.expected_places(limits)
    print(places)
    assert places["margin_mismatch"] == ["ss_hot sample 1", "ss_hot sample 2"]
    assert places["nf_mismatch"] == ["tt sample 1", "tt sample 2"]


def test_row_conditions_name_each_place():
    limits = {"corner": [{"name": "tt"}, {"name": "ss_hot"}],
              "spec": [{"name": "startup_mismatch", "samples": 2, "corners": ["ss_hot"],
                        "at": {"temp": -40}},
                       {"name": "swing", "at": {"vdd": [1.62, 1.98], "Cload": "1p"}}]}
    places = corners.expected_places(limits)
    print(places)
    assert places["startup_mismatch"] == ["ss_hot temp=-40 sample 1", "ss_hot temp=-40 sample 2"]
    assert places["swing"] == ["tt cload=1p vdd=1.62", "tt cload=1p vdd=1.98",
                               "ss_hot cload=1p vdd=1.62", "ss_hot cload=1p vdd=1.98"]
