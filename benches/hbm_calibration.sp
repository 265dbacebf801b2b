cenzap hbm calibration: the 2 kV source into a 0.2 Ohm short
.include benches/hbm_source.spice
.param kv=2

XZAP out 0 hbm_source kv={kv}
RSHORT out sense 0.2
VSENSE sense 0 0

.tran 0.05n 1u

.control
run
let izap = i(vsense)
meas tran ipeak max izap
let i10 = 0.1*ipeak
let i90 = 0.9*ipeak
let i37 = 0.368*ipeak
meas tran t10 when izap=i10 rise=1
meas tran t90 when izap=i90 rise=1
meas tran tpeak when izap=ipeak
meas tran t37 when izap=i37 fall=1
let rise_ns = (t90-t10)*1e9
let decay_ns = (t37-tpeak)*1e9
echo "ipeak_a = $&ipeak"
echo "rise_ns = $&rise_ns"
echo "decay_ns = $&decay_ns"
.endc
.end
