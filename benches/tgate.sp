Switch resistance over the signal range

* Supplies and gate drive
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* 10 mV across the gate, common level swept
va a 0 0.9
vab b a 0.01
xsw a b en enb vdd 0 tgate

.control
set num_threads=1
dc va 0.5 1.3 0.02
let ron = 0.01/abs(i(vab))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)

* one gate carries a 200 fF top plate in each stage
let ronc = ron_max*200e-15*1e9
let ron_max_k = ron_max/1000
let ron_min_k = ron_min/1000
echo "ron_max_kohm = $&ron_max_k"
echo "ron_min_kohm = $&ron_min_k"
echo "ronc_ns = $&ronc"
.endc
.end
