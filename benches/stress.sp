lerhold_boot device voltages, steady and alternating input

vsupply VDD 0 {vdd}

* clocks, switch on for the second half of each 100 ns period
vck ckdrive 0 PULSE(0 {vdd} 50n {tedge/0.8} {tedge/0.8} {50n-tedge/0.8} 100n)
vckb ckbdrive 0 PULSE({vdd} 0 50n {tedge/0.8} {tedge/0.8} {50n-tedge/0.8} 100n)
rck1 ckdrive CK1 {rdig}
rckb1 ckbdrive CKB1 {rdig}
rck2 ckdrive CK2 {rdig}
rckb2 ckbdrive CKB2 {rdig}

* case a, steady input above full scale
vina ina 0 1.35
rina ina INA {rsrc}
x1 VDD 0 CK1 CKB1 INA OUTA lerhold_boot
csa OUTA 0 1.7p

* case b, full-scale input alternating each sample
* the plate is pulled to the opposite old output while the switch is off, as the flip switch leaves it
vinb inb 0 PULSE(0.5 1.3 110n {tedge/0.8} {tedge/0.8} {100n-tedge/0.8} 200n)
rinb inb INB {rsrc}
x2 VDD 0 CK2 CKB2 INB OUTB lerhold_boot
csb OUTB 0 1.7p
vold old 0 PULSE({vdd/2+0.4} {vdd/2-0.4} 110n {tedge/0.8} {tedge/0.8} {100n-tedge/0.8} 200n)
vflip flip 0 PULSE(0 1 115n 1n 1n 30n 100n)
sflip old OUTB flip 0 flipswitch
.model flipswitch sw vt=0.5 vh=0 ron=100 roff=1e12

.tran 10p 1u
.save v(CK1) v(CK2) v(CKB1) v(CKB2) v(INA) v(INB) v(OUTA) v(OUTB) v(VDD) v(x1.bot) v(x1.g) v(x1.mid) v(x1.prot) v(x1.top) v(x1.x) v(x2.bot) v(x2.g) v(x2.mid) v(x2.prot) v(x2.top) v(x2.x)

.control
set num_threads=1
run

* largest |Vgs|, |Vgd| or |Vds| over every device terminal pair, gate to body excluded
* case a
let worsta = abs(v(x1.g)-v(OUTA))
let pair = abs(v(x1.g)-v(INA))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(INA)-v(OUTA))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.g)-v(x1.top))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.g)-v(VDD))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.top)-v(VDD))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(CKB1))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.bot)-v(CKB1))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.bot))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.bot)-v(x1.g))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.bot)-v(INA))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.top)-v(x1.x))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.g)-v(x1.x))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(CK1)-v(VDD))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(CK1)-v(x1.x))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(VDD)-v(x1.x))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.bot)-v(CK1))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.bot)-v(x1.x))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.prot)-v(VDD))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.g)-v(x1.prot))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(CKB1)-v(VDD))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(CKB1)-v(x1.prot))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.mid)-v(VDD))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.mid)-v(x1.prot))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(CKB1)-v(x1.mid))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
let pair = abs(v(x1.mid))
let worsta = 0.5*(worsta+pair+abs(worsta-pair))
meas tran vmaxa max worsta from=100n to=1u
echo "vmax_v = $&vmaxa"

* case b
let worstb = abs(v(x2.g)-v(OUTB))
let pair = abs(v(x2.g)-v(INB))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(INB)-v(OUTB))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.g)-v(x2.top))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.g)-v(VDD))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.top)-v(VDD))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(CKB2))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.bot)-v(CKB2))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.bot))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.bot)-v(x2.g))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.bot)-v(INB))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.top)-v(x2.x))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.g)-v(x2.x))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(CK2)-v(VDD))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(CK2)-v(x2.x))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(VDD)-v(x2.x))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.bot)-v(CK2))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.bot)-v(x2.x))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.prot)-v(VDD))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.g)-v(x2.prot))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(CKB2)-v(VDD))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(CKB2)-v(x2.prot))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.mid)-v(VDD))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.mid)-v(x2.prot))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(CKB2)-v(x2.mid))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
let pair = abs(v(x2.mid))
let worstb = 0.5*(worstb+pair+abs(worstb-pair))
meas tran vmaxb max worstb from=100n to=1u
echo "vmax_v = $&vmaxb"
.endc

.end
