"""Input 1 dB compression from a transient power sweep at the trimmed codes."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import measure
from lna.figures import print_figures

F0 = 2.44e9
SOURCE_OHM = 100.0
SWEEP_DBM = [-40, -34, -30, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6]
CHECK_DBM = -22
STOP_NS = 15
WINDOW_NS = 10

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

BENCH = """* poplna compression sweep
.include {header}
.include {netlist}
.include {root}/cells/ind_q.spice
.include {root}/cells/lna.spice
.include {root}/benches/board.spice
.include {root}/benches/mixer_load.spice

* supply, reference and differential drive
.param drive=1m
Vsupply vsup 0 {{vdd}}
Vrefsup vref 0 {{vdd}}
Iref vref iref {{iref_scale*120u}}
Vdrv_p drv_p 0 dc 0 ac 0.5 sin(0 {{drive}} 2.44g)
Vdrv_n drv_n 0 dc 0 ac 0.5 180 sin(0 {{-drive}} 2.44g)
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xlna inp inn outp outn iref cex0 cex1 cex2 tank0 tank1 vdd vss lna
Xmixer outp outn vss mixer_load

.include {root}/benches/trim_search.inc
{tank_override}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

STEP = """
* {dbm} dBm available
alterparam drive = {drive:.6e}
reset
tran 2p {stop}n 0 2p
let vout_p = v(outp)
let vout_n = v(outn)
wrdata {name} vout_p vout_n
echo "p1db: step {index} done"
"""


def progress(text):
    print(f"p1db: {text}", file=sys.stderr, flush=True)


def drive_amplitude(dbm):
    """Peak source voltage per side for an available power into 100 ohm."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return np.sqrt(8 * SOURCE_OHM * watts) / 2


def write_deck(folder, root, header, netlist, tank_code=None):
    override = ""
    if tank_code is not None:
        override = (".control\n* tank code held for a one-off run\n"
                    f"alterparam tank_code = {tank_code}\nreset\n"
                    f"echo \"tank code held at {tank_code}\"\n.endc\n")
    steps = []
    for index, dbm in enumerate(SWEEP_DBM):
        steps.append(STEP.format(dbm=dbm, drive=drive_amplitude(dbm), stop=STOP_NS,
                                 name=f"p1db_{index:02d}.txt", index=index))
    deck = folder / "p1db.spice"
    deck.write_text(BENCH.format(header=header, netlist=netlist, root=root,
                                 tank_override=override, steps="".join(steps)))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run_ngspice(folder, deck):
    log = folder / "p1db.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed (exit {result.returncode}): "
                           f"{errors[:3] if errors else 'see ' + str(log)}")
    codes = [line for line in text.splitlines() if line.startswith(("cex_code", "tank_code"))]
    return codes


def sweep(folder):
    amplitudes = []
    side_peak = None
    for index, dbm in enumerate(SWEEP_DBM):
        data = measure.read_wrdata(folder / f"p1db_{index:02d}.txt")
        time = data["time"]
        window = time >= time[-1] - WINDOW_NS * 1e-9 * (1 + 1e-9)
        output = data["vout_p"] - data["vout_n"]
        amplitudes.append(measure.tone_amplitude(time[window], output[window], F0))
        if dbm == CHECK_DBM:
            side_peak = float(np.max(np.abs(data["vout_p"][window] - np.mean(data["vout_p"][window]))))

    # Gain against the source voltage, so the input match stays inside the figure
    source = 2 * drive_amplitude(np.array(SWEEP_DBM, dtype=float))
    gain = 20 * np.log10(np.array(amplitudes) / source)
    for dbm, value in zip(SWEEP_DBM, gain):
        progress(f"{dbm:+4d} dBm: gain {value:.2f} dB")
    point = measure.compression_point(np.array(SWEEP_DBM, dtype=float), gain_db=gain)
    return {"ip1db_dbm": point, "p1db_small_signal_gain_db": float(gain[0]),
            "vout_side_peak_m22dbm_v": side_peak}


def main():
    # A one-off run can hold the tank code; the sign-off run never sets this
    tank_code = os.environ.get("P1DB_TANK_CODE")
    if tank_code is not None:
        if tank_code not in ("0", "1", "2", "3"):
            progress(f"P1DB_TANK_CODE must be 0 to 3, not {tank_code!r}")
            return 2
        tank_code = int(tank_code)
        print(f"p1db_tank_code_held = {tank_code}")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        progress(f"{missing} is not set")
        return 1
    root = Path.cwd().resolve()
    try:
        deck = write_deck(folder, root, header, netlist, tank_code)
        progress(f"running {len(SWEEP_DBM)} steps from {SWEEP_DBM[0]} to {SWEEP_DBM[-1]} dBm")
        for line in run_ngspice(folder, deck):
            print(line)
        results = sweep(folder)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        progress(f"failed: {error!r}")
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
