lerhold loop: differential and common-mode loop gain of the core in hold

.include cells/lerhold_core.spice
.include cells/lerhold_testnet.spice
.include cells/lerhold_bias.spice
* the common-mode probe holds a schematic replica of the cmfb
.include cells/lerhold_cmfb.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}

* static hold phases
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
* junction and off-switch leakage through a plain 100 gohm resistor pulls these nodes to a rail at
* 125 C, so each resistor is driven by a slow servo that sets the node exactly at dc (loop below 1 Hz)
eislandp islandp_error 0 vcmi xp 1e4
rislandp_filter islandp_error islandp_slow 1.6k noisy=0
cislandp_filter islandp_slow 0 1
bislandp islandp_drive 0 v = v(vcmi) + v(islandp_slow)
rislandp islandp_drive xp 100g noisy=0
eislandn islandn_error 0 vcmi xn 1e4
rislandn_filter islandn_error islandn_slow 1.6k noisy=0
cislandn_filter islandn_slow 0 1
bislandn islandn_drive 0 v = v(vcmi) + v(islandn_slow)
rislandn islandn_drive xn 100g noisy=0

* vcmfb sits vcmo - vbn below the output common mode, as the refresh capacitors leave it
* vcmfb is internal to the core and is reached by its flattened name x1.vcmfb
bcmtarget cmtarget 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(vbn)
ecmerror cm_error_in 0 cmtarget x1.vcmfb 1e4
rcm_filter cm_error_in cm_slow 1.6k noisy=0
ccm_filter cm_slow 0 1
bcm cm_drive 0 v = v(cmtarget) + v(cm_slow)
rcm cm_drive x1.vcmfb 100g noisy=0

* differential probe at the sampling capacitors
* Cs is two-terminal and linear, so a voltage in series with it is replaced by a current
* Y*vz taken from SP and put into XP. Y comes from one kit unit (16 in the array) at this corner.
vzdm zdm 0 dc 0 ac 0
xzunit zdm zdm_meter sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vzdm_meter zdm_meter 0 0
fzp sp xp vzdm_meter 16
fzn sn xn vzdm_meter -16
izp 0 sp dc 0 ac 0
izn sn 0 dc 0 ac 0
ebranchp branchp 0 sp xp 1
xbranchp branchp branchp_meter sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vbranchp_meter branchp_meter 0 0
ebranchn branchn 0 sn xn 1
xbranchn branchn branchn_meter sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vbranchn_meter branchn_meter 0 0

* the same probe in series with bank b, reached on its islands inside the core, in the 12-bit range
fzpb spb x1.xpb vzdm_meter {16*r12}
fznb snb x1.xnb vzdm_meter {-16*r12}
izpb 0 spb dc 0 ac 0
iznb snb 0 dc 0 ac 0
ebranchpb branchpb 0 spb x1.xpb 1
xbranchpb branchpb branchpb_meter sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vbranchpb_meter branchpb_meter 0 0
ebranchnb branchnb 0 snb x1.xnb 1
xbranchnb branchnb branchnb_meter sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vbranchnb_meter branchnb_meter 0 0

* common-mode probe at the cmfb output, behind the dc path
* A replica of the cmfb at the same operating point gives the currents that its terminals would carry
* with vzcm in series at vcmfb. The 1 kohm, 1 F filters pass the dc level and drop the ac part.
efiltp filtp_in 0 outp 0 1
rfiltp filtp_in filtp 1k
cfiltp filtp 0 1
efiltn filtn_in 0 outn 0 1
rfiltn filtn_in filtn 1k
cfiltn filtn 0 1
efiltc filtc_in 0 x1.vcmfb 0 1
rfiltc filtc_in filtc 1k
cfiltc filtc 0 1
evcmo replica_vcmo 0 vcmo 0 1
evbn replica_vbn 0 vbn 0 1
vreplica_p1 replica_p1_source 0 0
rreplica_p1 replica_p1_source replica_p1 {rdig}
vreplica_p1b replica_p1b_source 0 {vdd}
rreplica_p1b replica_p1b_source replica_p1b {rdig}
vreplica_p2 replica_p2_source 0 {vdd}
rreplica_p2 replica_p2_source replica_p2 {rdig}
vreplica_p2b replica_p2b_source 0 0
rreplica_p2b replica_p2b_source replica_p2b {rdig}
erepp repp_drive 0 filtp 0 1
vrepp_meter repp_drive repp 0
erepn repn_drive 0 filtn 0 1
vrepn_meter repn_drive repn 0
erepc repc_level 0 filtc 0 1
vzcm repc_level repc_drive dc 0 ac 0
vrepc_meter repc_drive repc 0
xreplica vdd vss repp repn replica_vcmo replica_vbn repc replica_p1 replica_p1b replica_p2 replica_p2b lerhold_cmfb
fcp outp 0 vrepp_meter 1
fcn outn 0 vrepn_meter 1
fcc x1.vcmfb 0 vrepc_meter 1

* the same cmfb copied whole, for the current it draws from vcmfb
ecopyp copyp 0 outp 0 1
ecopyn copyn 0 outn 0 1
ecopyc copyc_drive 0 x1.vcmfb 0 1
vcopyc_meter copyc_drive copyc 0
xcopy vdd vss copyp copyn replica_vcmo replica_vbn copyc replica_p1 replica_p1b replica_p2 replica_p2b lerhold_cmfb
izcm 0 x1.vcmfb dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(vcmo) v(xp) v(xn) v(vcmi) v(sp) v(sn) v(spb) v(snb) v(x1.vcmfb) v(r12l_source) v(vdd) vbranchp_meter#branch vbranchn_meter#branch vbranchpb_meter#branch vbranchnb_meter#branch vcopyc_meter#branch
op
let cm_offset = abs((v(outp) + v(outn))/2 - v(vcmo))
set cm_offset = $&cm_offset
* weight of slice b in the probe, 1 in the 12-bit range
let range12 = v(r12l_source)/v(vdd) gt 0.5
set range12 = $&range12
echo "loop: outputs at $&v(outp) and $&v(outn) V, vcmo at $&v(vcmo) V"

* differential, voltage then current
* both slices see the same probe, so their plates are averaged
alter @vzdm[acmag] = 1
ac dec 20 1k 10g
let plates = ((v(sp) - v(sn)) + $range12*(v(spb) - v(snb)))/(1 + $range12)
let tv = -plates/(plates + 2)
let gain = (v(outp) - v(outn))/(v(xn) - v(xp))
alter @vzdm[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
if $range12 > 0.5
  alter @izpb[acmag] = 1
  alter @iznb[acmag] = 1
end
ac dec 20 1k 10g
let branch = 8*(i(vbranchp_meter) - i(vbranchn_meter) + $range12*(i(vbranchpb_meter) - i(vbranchnb_meter)))
let ti = (1 + $range12 - branch)/branch
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @izpb[acmag] = 0
alter @iznb[acmag] = 0

* common mode, voltage then current
alter @vzcm[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(x1.vcmfb) - 1)/v(x1.vcmfb)
alter @vzcm[acmag] = 0
alter @izcm[acmag] = 1
ac dec 20 1k 10g
let ti = i(vcopyc_meter)/(1 - i(vcopyc_meter))

* loop gains, return ratio positive for negative feedback
let tdm = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let tcm = (ac3.tv*ac4.ti - 1)/(ac3.tv + ac4.ti + 2)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_deg = cph(tdm)*180/pi
let tcm_deg = cph(tcm)*180/pi
let gain_db = db(ac1.gain)
let dc_dm_db = tdm_db[0]
let dc_cm_db = tcm_db[0]
echo "loop: low-frequency loop gain $&dc_dm_db dB differential, $&dc_cm_db dB common mode"

let fu_dm = -1
let fu_cm = -1
let fu_ota = -1
let ph_dm = -1000
let ph_cm = -1000
meas ac fu_dm when tdm_db=0 fall=1
meas ac fu_cm when tcm_db=0 fall=1
meas ac fu_ota when gain_db=0 fall=1
if fu_dm > 0
  meas ac ph_dm find tdm_deg at=fu_dm
end
if fu_cm > 0
  meas ac ph_cm find tcm_deg at=fu_cm
end

* cph unwraps from 1 kHz, where the common-mode loop of a static hold can start a turn away, so
* each margin is taken into [-180, 180)
if $cm_offset > 0.05
  echo "loop: output common mode is off vcmo by $cm_offset V, no figures"
else
  if (fu_dm > 0) * (ph_dm > -999)
    let pm_dm = 180 + ph_dm
    let pm_dm = pm_dm - 360*floor((pm_dm + 180)/360)
    let fu_dm_mhz = fu_dm/1e6
    echo "pm_dm_deg = $&pm_dm"
    echo "fu_dm_mhz = $&fu_dm_mhz"
    if fu_ota > 0
      let fu_ota_mhz = fu_ota/1e6
      echo "fu_ota_mhz = $&fu_ota_mhz"
    end
  else
    echo "loop: differential crossover not found"
  end
  if (fu_cm > 0) * (ph_cm > -999)
    let pm_cm = 180 + ph_cm
    let pm_cm = pm_cm - 360*floor((pm_cm + 180)/360)
    let fu_cm_mhz = fu_cm/1e6
    echo "pm_cm_deg = $&pm_cm"
    echo "fu_cm_mhz = $&fu_cm_mhz"
  else
    echo "loop: common-mode crossover not found"
  end
end
.endc

.end
