* model_va: the Verilog-A model (model/pewlc_vco.va) at every band code and tail code
* Part of the model bench (benches/model.py), which writes the model card pewlc_vco_m with the
* corner's parameters into model_params.spice beside this deck, and loads the compiled model.
* For each band code b (0 to 15, one transient each, by alterparam): EN high from 1 ns, the tail
* code steps 0, 1, ..., 15 every 30 ns (six of the model's 5 ns amplitude time constants), and each
* slot's frequency (20 periods) and differential peak swing are read over its last 10 ns. Prints a
* line a slot:   model: band B tail T f_ghz F swing_v S
* Inputs are ideal sources: the model draws no current, and the logic's drivers are not in it.
.include model_params.spice
.param vdd=1.8
.param band=0
* bit k of code c, 0 or 1
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
* a rising tanh edge (10-90% in 66 ps) at t0, and the slot of tail code k (30 ns each)
.func edge(t0) {0.5 * (1 + tanh((time - t0) / 30p))}
.func on(k) {edge(k * 30n + 0.05n) - edge((k + 1) * 30n + 0.05n)}
vdd vdd 0 {vdd}
ben en 0 v = {vdd} * edge(1n)
bt3 t3 0 v = {vdd} * (on(8) + on(9) + on(10) + on(11) + on(12) + on(13) + on(14) + on(15))
bt2 t2 0 v = {vdd} * (on(4) + on(5) + on(6) + on(7) + on(12) + on(13) + on(14) + on(15))
bt1 t1 0 v = {vdd} * (on(2) + on(3) + on(6) + on(7) + on(10) + on(11) + on(14) + on(15))
bt0 t0 0 v = {vdd} * (on(1) + on(3) + on(5) + on(7) + on(9) + on(11) + on(13) + on(15))
vb3 b3 0 {vdd * bit(band, 3)}
vb2 b2 0 {vdd * bit(band, 2)}
vb1 b1 0 {vdd * bit(band, 1)}
vb0 b0 0 {vdd * bit(band, 0)}
nvco outp outn b3 b2 b1 b0 t3 t2 t1 t0 en vdd 0 pewlc_vco_m
.control
let b = 0
while b < 16
  alterparam band = $&b
  reset
  tran 5p 480n 0 5p
  let vd = v(outp) - v(outn)
  let k = 0
  while k < 16
    let whi = 30n + k * 30n
    let wlo = whi - 10n
    meas tran ta when vd=0 rise=1 from=$&wlo
    meas tran tb when vd=0 rise=21 from=$&wlo
    meas tran vhi max vd from=$&wlo to=$&whi
    meas tran vlo min vd from=$&wlo to=$&whi
    let fk = 20 / (tb - ta) / 1e9
    let sk = (vhi - vlo) / 2
    echo "model: band $&b tail $&k f_ghz $&fk swing_v $&sk"
    let k = k + 1
  end
  destroy all
  let b = b + 1
end
.endc
.end
