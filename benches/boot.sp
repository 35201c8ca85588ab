lerhold_boot on-resistance over the input range

vsupply VDD 0 {vdd}

* clocks, on for the second half of each 100 ns period
vck ckdrive 0 PULSE(0 {vdd} 50n {tedge/0.8} {tedge/0.8} {50n-tedge/0.8} 100n)
vckb ckbdrive 0 PULSE({vdd} 0 50n {tedge/0.8} {tedge/0.8} {50n-tedge/0.8} 100n)
rck ckdrive CK {rdig}
rckb ckbdrive CKB {rdig}

* input, two periods at each level
vin indrive 0 PWL(0 0.5 195n 0.5 {195n+tedge/0.8} 0.7 395n 0.7 {395n+tedge/0.8} 0.9
+ 595n 0.9 {595n+tedge/0.8} 1.1 795n 1.1 {795n+tedge/0.8} 1.3)
rin indrive IN {rsrc}

x1 VDD 0 CK CKB IN OUT lerhold_boot
cload OUT 0 1.7p

* test current drawn through the closed switch, late in each on phase
itest OUT 0 PULSE(0 100u 60n 1n 1n 30n 100n)

.tran 20p 1000n
.save v(IN) v(OUT)


.control
set num_threads=1
run
meas tran vin1 find v(IN) at=189n
meas tran vout1 find v(OUT) at=189n
meas tran vin2 find v(IN) at=389n
meas tran vout2 find v(OUT) at=389n
meas tran vin3 find v(IN) at=589n
meas tran vout3 find v(OUT) at=589n
meas tran vin4 find v(IN) at=789n
meas tran vout4 find v(OUT) at=789n
meas tran vin5 find v(IN) at=989n
meas tran vout5 find v(OUT) at=989n
let ron1 = (vin1-vout1)/100u
let ron2 = (vin2-vout2)/100u
let ron3 = (vin3-vout3)/100u
let ron4 = (vin4-vout4)/100u
let ron5 = (vin5-vout5)/100u
let ron = vector(5)
let ron[0] = ron1
let ron[1] = ron2
let ron[2] = ron3
let ron[3] = ron4
let ron[4] = ron5
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_var = 100*(ron_max-ron_min)/ron_min
echo "ron_0p5_ohm = $&ron1"
echo "ron_0p7_ohm = $&ron2"
echo "ron_0p9_ohm = $&ron3"
echo "ron_1p1_ohm = $&ron4"
echo "ron_1p3_ohm = $&ron5"
echo "ron_max_ohm = $&ron_max"
echo "ron_var_pct = $&ron_var"
.endc

.end
