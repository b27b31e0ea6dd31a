* poplna trim search
* Needs the deck's differential drive (Vdrv_p ac 0.5, Vdrv_n ac 0.5 180) and the code
* parameters of board.spice. Codes are tried from the middle outwards and a later code must be
* strictly better, so a tie goes to the code nearer the middle. A code held with signoff's --at
* skips its own search, and the other code is searched around it.
.csparam trim_cex_param={cex_code}
.csparam trim_tank_param={tank_code}
.control
set num_threads=1

* Copy the held codes
* ngspice evaluates a .csparam again at every reset, so each value is kept under another name.
setplot const
let trim_cex_held = trim_cex_param
let trim_tank_held = trim_tank_param
let trim_cex = trim_cex_held
let trim_tank = trim_tank_held

* Check held codes
if trim_cex_held <> -1
  if trim_cex_held <> floor(trim_cex_held)
    echo "Error: held cex_code $&trim_cex_held is not a whole number"
    quit 1
  end
  if trim_cex_held < 0 | trim_cex_held > 7
    echo "Error: held cex_code $&trim_cex_held is outside 0 to 7"
    quit 1
  end
  echo "trim: cex_code held at $&trim_cex_held, C_ex search skipped"
end
if trim_tank_held <> -1
  if trim_tank_held <> floor(trim_tank_held)
    echo "Error: held tank_code $&trim_tank_held is not a whole number"
    quit 1
  end
  if trim_tank_held < 0 | trim_tank_held > 3
    echo "Error: held tank_code $&trim_tank_held is outside 0 to 3"
    quit 1
  end
  echo "trim: tank_code held at $&trim_tank_held, tank search skipped"
end

* C_ex code on worst in-band S11, at tank code 2 unless the tank code is held
* Keep the running best in the const plot, which every later analysis plot can read.
if trim_cex_held = -1
  if trim_tank_held = -1
    alterparam tank_code = 2
  end
  let trim_s11_best = 1e9
  foreach code 3 4 2 5 1 6 0 7
    alterparam cex_code = $code
    reset
    ac lin 17 2.40g 2.48g
    let trim_id = ((-i(vdrv_p)) - (-i(vdrv_n))) / 2
    let trim_z = (v(src_p) - v(src_n)) / trim_id
    let trim_s11 = db((trim_z - 100) / (trim_z + 100))
    let trim_worst = vecmax(trim_s11)
    echo "trim: cex_code $code worst S11 $&trim_worst dB"
    if trim_worst < trim_s11_best
      let trim_s11_best = trim_worst
      let trim_cex = $code
    end
  end
  setplot const
  if trim_cex = -1
    echo "Error: the C_ex search found no code with a finite S11"
    quit 1
  end
end
alterparam cex_code = $&trim_cex

* tank code on gain at 2.44 GHz
if trim_tank_held = -1
  let trim_gain_best = -1e9
  foreach code 1 2 0 3
    alterparam tank_code = $code
    reset
    ac lin 1 2.44g 2.44g
    let trim_gain = vecmax(db((v(outp) - v(outn)) / (v(src_p) - v(src_n))))
    echo "trim: tank_code $code gain $&trim_gain dB"
    if trim_gain > trim_gain_best
      let trim_gain_best = trim_gain
      let trim_tank = $code
    end
  end
  setplot const
  if trim_tank = -1
    echo "Error: the tank search found no code with a finite gain"
    quit 1
  end
end
alterparam tank_code = $&trim_tank
reset

setplot const
let trim_end = 0
if trim_cex = 0
  let trim_end = 1
end
if trim_cex = 7
  let trim_end = 1
end
echo "cex_code = $&trim_cex"
echo "tank_code = $&trim_tank"
echo "cex_code_at_end = $&trim_end"
.endc
