sevrow model noise run: input-referred noise estimate of one sense latch as it integrates its input after sae rises

* sae high with the pair's drains held at the supply, as at the instant sae rises: the pair runs saturated and
* its differential current is what the drain nodes integrate until the latch regenerates. The held nodes' currents
* are read by noiseless sensing sources, which belong to the bench and not to the macro.
vdd vdd 0 {vdd}
vref vref 0 {vdd-0.25}
vin bl vref dc 0 ac 1
vlow low 0 0
xs bl vref vdd low dout vdd 0 sense_latch
vholdp xs.left vdd 0
vholdn xs.right vdd 0
hsensep sensep 0 vholdp 1k
hsensen sensen 0 vholdn 1k

.control
set num_threads=1
* sparse solver: klu breaks .noise
op
* the latch integrates for about 100 ps before it regenerates, so the density is taken up to 1 / (2 x 100 ps);
* from 1 MHz, so that flicker noise slower than a few reads counts as offset instead
noise v(sensep, sensen) vin dec 20 1meg 5g
setplot noise2
let total = inoise_total
echo "inoise_total = $&total"
quit
.endc
.end
