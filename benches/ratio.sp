lerhold ratio: Ct/Cs of the array, by the ac gain from the test plates to the outputs in hold

.include cells/lerhold_core.spice
.include cells/lerhold_testnet.spice
.include cells/lerhold_bias.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* differential drive of the references, 1 V in all
vrefp refp_source 0 dc {refp} ac 0.5
rrefp refp_source refp {rref}
vrefn refn_source 0 dc {refn} ac 0.5 180
rrefn refn_source refn {rref}

* static hold phases, test network at rest
vp1e p1e_source 0 0
rp1e p1e_source p1e {rdig}
vp1eb p1eb_source 0 {vdd}
rp1eb p1eb_source p1eb {rdig}
vp1 p1_source 0 0
rp1 p1_source p1 {rdig}
vp1b p1b_source 0 {vdd}
rp1b p1b_source p1b {rdig}
vp2 p2_source 0 {vdd}
rp2 p2_source p2 {rdig}
vp2b p2b_source 0 0
rp2b p2b_source p2b {rdig}
vp1t p1t_source 0 0
rp1t p1t_source p1t {rdig}
vp1tb p1tb_source 0 {vdd}
rp1tb p1tb_source p1tb {rdig}
vp2t p2t_source 0 0
rp2t p2t_source p2t {rdig}
vp2tb p2tb_source 0 {vdd}
rp2tb p2tb_source p2tb {rdig}

* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vp2r p2r_source 0 {r12*vdd}
rp2r p2r_source p2r {rdig}
vp2rb p2rb_source 0 {vdd-r12*vdd}
rp2rb p2rb_source p2rb {rdig}
vr12l r12l_source 0 {r12*vdd}
rr12l r12l_source r12l {rdig}
vr12lb r12lb_source 0 {vdd-r12*vdd}
rr12lb r12lb_source r12lb {rdig}

x1 vdd vss sp sn spb snb tp tn xp xn outp outn vbp vbpc vbnc vbn vcmo vcmi p1e p1eb p1 p1b p2 p2b p2r p2rb r12l r12lb lerhold_core
xtest vdd vss tp tn sp sn spb snb refp refn vcmo p1t p1tb p2t p2tb lerhold_testnet
xbias vdd vss vbp vbpc vbnc vbn vcmo vcmi r12l r12lb lerhold_bias
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

* dc paths of the held charge
* the servos of the noise bench, which close below 1 Hz and so leave the 1 kHz reading alone
eislandp islandp_error 0 vcmi xp 1e4
rislandp_filter islandp_error islandp_slow 1.6k
cislandp_filter islandp_slow 0 1
bislandp islandp_drive 0 v = v(vcmi) + v(islandp_slow)
rislandp islandp_drive xp 100g
eislandn islandn_error 0 vcmi xn 1e4
rislandn_filter islandn_error islandn_slow 1.6k
cislandn_filter islandn_slow 0 1
bislandn islandn_drive 0 v = v(vcmi) + v(islandn_slow)
rislandn islandn_drive xn 100g

* vcmfb sits vcmo - vbn below the output common mode, as the refresh capacitors leave it
bcmtarget cmtarget 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(vbn)
ecmerror cm_error_in 0 cmtarget x1.vcmfb 1e4
rcm_filter cm_error_in cm_slow 1.6k
ccm_filter cm_slow 0 1
bcm cm_drive 0 v = v(cmtarget) + v(cm_slow)
rcm cm_drive x1.vcmfb 100g

.control
set num_threads=1
save v(outp) v(outn) v(refp) v(refn) v(tp) v(tn) v(vcmo) v(r12l_source) v(vdd)

op
let cm_offset = abs((v(outp) + v(outn))/2 - v(vcmo))
set cm_offset = $&cm_offset
* design ratio 1/8, and 1/16 with slice b in the 12-bit range
let slices = 1 + (v(r12l_source)/v(vdd) gt 0.5)
set slices = $&slices
echo "ratio: outputs at $&v(outp) and $&v(outn) V, vcmo at $&v(vcmo) V"

ac lin 1 1k 1k
let drive = mag(v(refp) - v(refn))
let plates = mag(v(tp) - v(tn))
let ratio = mag(v(outp) - v(outn))/drive
let error_pct = 100*abs(8*$slices*ratio - 1)
echo "ratio: $&drive V between the references, $&plates V between the test plates"

if $cm_offset > 0.05
  echo "ratio: output common mode is off vcmo by $cm_offset V, no figures"
else
  if (drive > 0.9) * (drive < 1.1)
    echo "cap_ratio = $&ratio"
    echo "ratio_slices = $slices"
    echo "cap_ratio_err_pct = $&error_pct"
  else
    echo "ratio: the reference drive did not arrive, no figures"
  end
end
.endc

.end
