# Datasheet plots from synthetic run folders

import json

import numpy as np

from lna import datasheet
from wrdata_table import write_table


def port_columns(frequency, load_ohm, gain=None):
    """Differential drive of 1 V into a resistive load, with an output gain times the input."""
    vin = np.full(frequency.size, 0.5 + 0j)
    iin = 2 * vin / load_ohm
    columns = {"frequency": frequency, "vin_p": vin, "vin_n": -vin, "iin_p": iin, "iin_n": -iin}
    if gain is not None:
        columns.update({"vout_p": gain * vin, "vout_n": -gain * vin})
    return columns


def trim_folder(tmp_path):
    run = tmp_path / "run"
    folder = run / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)

    # One resistive load per code, and 200 ohm across the band (S11 -9.54 dB)
    sweep = np.linspace(1.9e9, 3.1e9, 241)
    for code in range(8):
        write_table(folder / f"trim_s11_code{code}", port_columns(sweep, 110.0 + 20 * code))
    write_table(folder / "sp_band.txt", port_columns(np.linspace(2.40e9, 2.48e9, 81), 200.0, 10.0))
    summary = {"corner": "tt", "temperature_c": 27.0, "model_codes": [3, 2], "best_codes": [3, 2]}
    (folder / "trim_summary.json").write_text(json.dumps(summary))
    (folder / "command.log").write_text("transistor_nf_db = 2.3\ntransistor_gain_db = 22.3\n")

    # Netlists as signoff leaves them
    netlists = run / "netlists"
    netlists.mkdir()
    (netlists / "lna_core.spice").write_text("* extracted\n")
    (netlists / "lna_bias.schematic.spice").write_text("* schematic\n")
    return run


def test_s11_plot_from_synthetic_sweeps(tmp_path, capsys):
    run = trim_folder(tmp_path)
    doc = tmp_path / "doc"
    status = datasheet.main([str(run), str(doc), "--only", "s11_codes"])
    output = capsys.readouterr().out
    print(output.strip())
    picture = doc / "datasheet_s11_codes.png"
    assert status == 0
    assert f"wrote {picture}" in output
    assert "caption: " in output and "code 3" in output and "-9.5 dB" in output
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < datasheet.SIZE_TARGET_KB * 1024
    assert [path.name for path in doc.iterdir()] == ["datasheet_s11_codes.png"]


def test_missing_folder_fails(tmp_path, capsys):
    status = datasheet.main([str(tmp_path / "absent"), str(tmp_path / "doc")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1
    assert "absent does not exist" in message
    assert not (tmp_path / "doc").exists()


def test_missing_bench_fails_before_any_plot(tmp_path, capsys):
    run = trim_folder(tmp_path)
    status = datasheet.main([str(run), str(tmp_path / "doc")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1
    assert "no trim run at ss_hot" in message
    assert not (tmp_path / "doc").exists()


def test_missing_corner_of_stability_fails(tmp_path, capsys):
    run = trim_folder(tmp_path)
    (run / "spec" / "stab" / "tt").mkdir(parents=True)
    status = datasheet.main([str(run), str(tmp_path / "doc"), "--only", "stability"])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1
    assert "stab_sparams.txt is missing" in message
    assert not (tmp_path / "doc").exists()
