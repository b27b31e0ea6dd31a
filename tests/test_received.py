# Received level table from held-code sp runs

import csv

import pytest

from lna import received


def progress(text):
    print(f"test_received: {text}", flush=True)


def run_folder(tmp_path, corner, ran=None):
    """A signoff sim folder of held-code sp runs, level 17 dB less 0.5 dB a code."""
    folder = tmp_path / corner
    spec = folder / "spec"
    spec.mkdir(parents=True)
    with (spec / "values.csv").open("w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for code in received.CEX_CODES:
            table.writerow(["s11", f"{corner} cex_code={code:.1f}", -20 + abs(code - 3) * 3, "dB", "schematic"])
            table.writerow(["gain", f"{corner} cex_code={code:.1f}", 22, "dB", "schematic"])
    for code in received.CEX_CODES:
        point = spec / "sp" / f"{corner}_cex_code_{code:.1f}"
        point.mkdir(parents=True)
        (point / "post.log").write_text(f"s11_band_db = {-20 + abs(code - 3) * 3}\ngain_db = 22\n"
                                        f"received_db = {17 - 0.5 * code}\n")
        (point / "run.log").write_text(f"trim: cex_code held at {code}, C_ex search skipped\n"
                                       f"cex_code = {code if ran is None else ran}\ntank_code = 2\n"
                                       "cex_code_at_end = 0\n")
    return folder


def test_table_of_a_corner(tmp_path):
    table = received.read_corner(run_folder(tmp_path, "tt"), "tt")
    progress(f"{table}")
    assert [table[code]["received_db"] for code in received.CEX_CODES] == pytest.approx(
        [17 - 0.5 * code for code in received.CEX_CODES])
    assert table[3]["s11_db"] == -20 and table[0]["s11_db"] == -11
    assert {entry["tank_code"] for entry in table.values()} == {2}
    assert received.best_code(table) == 3

    document = tmp_path / "received_level.rst"
    received.write_document(document, {"tt": table, "ss_hot": table}, {"commit": "abc1234", "date": "2026-12-24"})
    text = document.read_text()
    print(text)
    assert text.startswith(".. Written by make received (python3 -m lna.received) at commit abc1234")
    assert "3 at tt and 3 at ss_hot." in text
    assert "0          17.00          -11.0        2        17.00              -11.0" in text


def test_code_that_did_not_run_as_held_fails(tmp_path):
    with pytest.raises(received.ReceivedError, match="ran at C_ex code 3, not the held 0"):
        received.read_corner(run_folder(tmp_path, "tt", ran=3), "tt")


def test_missing_point_fails(tmp_path):
    folder = run_folder(tmp_path, "ff_cold")
    (folder / "spec/sp/ff_cold_cex_code_6.0/post.log").unlink()
    with pytest.raises(received.ReceivedError, match="no .*ff_cold_cex_code_6.0/post.log"):
        received.read_corner(folder, "ff_cold")


def test_command_sweeps_every_code():
    command = received.command_for("signoff", "ss_hot")
    assert command[:8] == ["signoff", "sim", "signoff/lna.toml", "sp", "--corner", "ss_hot",
                           "--at", "cex_code=0,1,2,3,4,5,6,7"]
    assert "--samples" in command and "0" in command
