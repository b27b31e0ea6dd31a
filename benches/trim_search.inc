* poplna trim search
* Needs the deck's differential drive (Vdrv_p ac 0.5, Vdrv_n ac 0.5 180) and the code
* parameters of board.spice. Codes are tried from the middle outwards and a later code must be
* strictly better, so a tie goes to the code nearer the middle.
.control
set num_threads=1

* C_ex code on worst in-band S11
* Keep the running best in the const plot, which every later analysis plot can read.
setplot const
let trim_s11_best = 1e9
let trim_cex = -1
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
alterparam cex_code = $&trim_cex

* tank code on gain at 2.44 GHz
setplot const
let trim_gain_best = -1e9
let trim_tank = -1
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
