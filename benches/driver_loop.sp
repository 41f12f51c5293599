driver self-bias loop phase margin

.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice

.param vdd=3.3 vddd=1.8

* SUPPLIES, TRIM AND ONE REFERENCE FOR EACH COPY
vpa vddpa 0 {vdd}
vdd_d vddd 0 {vddd}
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
irefa vddd irefa {pa_iref}
rrefa vddd irefa 1meg
irefb vddd irefb {pa_iref}
rrefb vddd irefb 1meg
irefc vddd irefc {pa_iref}
rrefc vddd irefc 1meg

* ENABLED
ren vddd en 1k

* Three copies of the whole PA, each with a 50 ohm source and load, so the driver
* sees the real splitter and cells. The loop is inside pa_driver, where no break can
* be drawn: a series source at the gate end of Rf is replaced by its Norton form, a
* current of Vt/Rs from OUT into the gate, which is exact because the series part of
* res_high_po is a plain resistor.

* VOLTAGE INJECTION COPY
rsa ina 0 50
rla outa_rf 0 50
xpaa ina outa_rf irefa trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 0 pa_top
ifloat xpaa.xframe.xfront.drv_out xpaa.xframe.xfront.xdriver.gate dc 0 ac 1

* CURRENT INJECTION COPY
rsb inb 0 50
rlb outb_rf 0 50
xpab inb outb_rf irefb trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 0 pa_top
ishunt 0 xpab.xframe.xfront.xdriver.gate dc 0 ac 1

* RF RESISTANCE COPY
rsc inc 0 50
rlc outc_rf 0 50
xpac inc outc_rf irefc trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 0 pa_top
itest 0 xpac.xframe.xfront.xdriver.gate dc 100u

.control
* Rf is the only DC path from the gate, so the test current flows through it alone.
op
let rseries = ((v(xpac.xframe.xfront.xdriver.gate) - v(xpac.xframe.xfront.drv_out)) - (v(xpab.xframe.xfront.xdriver.gate) - v(xpab.xframe.xfront.drv_out))) / 100u
set rseries_ohm = "$&rseries"
echo "rf_series_ohm = $rseries_ohm"

ac dec 40 1k 100g
let freq = real(frequency)

* MIDDLEBROOK DOUBLE INJECTION
let vforward = v(xpaa.xframe.xfront.xdriver.gate)
let vreturn = vforward - $rseries_ohm
let tv = -vreturn / vforward
let ireturn = (v(xpab.xframe.xfront.xdriver.gate) - v(xpab.xframe.xfront.drv_out)) / $rseries_ohm
let iforward = 1 - ireturn
let ti = ireturn / iforward
let loop = (tv*ti - 1) / (tv + ti + 2)

let gain = mag(loop)
let phase = cph(loop) * 180 / pi
let points = length(gain)

* CROSSOVER SEARCH
let margin = 1000
let crossover = 0
let k = 1
while k < points
  let product = (gain[k-1] - 1) * (gain[k] - 1)
  if product <= 0
    let before = log10(gain[k-1])
    let after = log10(gain[k])
    let fraction = 0
    if before <> after
      let fraction = before / (before - after)
    end
    let crossing_phase = phase[k-1] + fraction * (phase[k] - phase[k-1])
    let crossing_margin = 180 - abs(crossing_phase)
    if crossing_margin < margin
      let margin = crossing_margin
      let crossover = freq[k-1] * (freq[k] / freq[k-1]) ^ fraction
    end
  end
  let k = k + 1
end

* Loop gain never reaches 1, so the margin is taken where it peaks.
if crossover = 0
  let peak = 0
  let k = 1
  while k < points
    if gain[k] > gain[peak]
      let peak = k
    end
    let k = k + 1
  end
  let margin = 180 - abs(phase[peak])
  let crossover = freq[peak]
end

let gain_low = gain[0]
echo "loop_gain_low = $&gain_low"
echo "crossover_hz = $&crossover"
echo "phase_margin_deg = $&margin"
.endc
.end
