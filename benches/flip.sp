lerhold flip: flip-switch resistance of the core over the output range in hold

.include cells/lerhold_core.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* static hold phases
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vp2r p2r 0 {r12*vdd}
vp2rb p2rb 0 {vdd-r12*vdd}
vr12l r12l 0 {r12*vdd}
vr12lb r12lb 0 {vdd-r12*vdd}

* outputs forced, input plates at the same level with a small-signal drive on SP
vforcep outp 0 {vdd/2}
vforcen outn 0 {vdd/2}
vdrivep sp outp dc 0 ac 1
vdriven sn outn dc 0
* slice b's plates likewise in the 12-bit range, and left to their park switches in the 10-bit range
vdrivepb spb_drive outp dc 0 ac 1
rlinkpb spb_drive spb {r12 > 0.5 ? 1m : 1e15} noisy=0
vdrivenb snb_drive outn dc 0
rlinknb snb_drive snb {r12 > 0.5 ? 1m : 1e15} noisy=0
rislandp xp vcmi 100g noisy=0
rislandn xn vcmi 100g noisy=0
* islands to ac ground for the load measure only
visland_meterp xp islandp_ground 0
cislandp islandp_ground 0 1e-18
visland_metern xn islandn_ground 0
cislandn islandn_ground 0 1e-18

x1 vdd vss sp sn spb snb tp tn xp xn outp outn vbp vbpc vbnc vbn vcmo vcmi p1e p1eb p1 p1b p2 p2b p2r p2rb r12l r12lb lerhold_core
xbias vdd vss vbp vbpc vbnc vbn vcmo vcmi r12l r12lb lerhold_bias

.control
* the output range, vdd/2 +- 0.4 V, in 10 mV steps; at 1 kHz Cs is 85 Mohm, so the drive
* current is the switch's. Values go through set variables, because each ac run opens a new plot.
* flip b is read in the same runs in the 12-bit range, where its plates carry their own drive
op
let first = v(vdd)/2 - 0.4
let middle = v(vdd)/2
let slices = 1 + (v(r12l)/v(vdd) gt 0.5)
set slices = "$&slices"
set middle = "$&middle"
set top = 0
set worst = 0
set top_b = 0
set worst_b = 0
set level = "$&first"
repeat 81
  alter vforcep dc = $level
  ac lin 1 1k 1k
  let resistance = real(1/(-i(vdrivep)))
  if resistance gt $top
    set top = "$&resistance"
    set worst = $level
  end
  if $slices > 1
    let resistance = real(1/(-i(vdrivepb)))
    if resistance gt $top_b
      set top_b = "$&resistance"
      set worst_b = $level
    end
  end
  let next = $level + 0.01
  set level = "$&next"
end
echo "flip: largest resistance at $worst V"
echo "flip_rmax_ohm = $top"
echo "flip_slices = $slices"
if $slices > 1
  echo "flip: largest resistance of flip b at $worst_b V"
  echo "flip_b_rmax_ohm = $top_b"
end

* resistance at vcmo, the hold's operating point
alter vforcep dc = $middle
ac lin 1 1k 1k
let resistance = real(1/(-i(vdrivep)))
set rmid = "$&resistance"
echo "flip_rmid_ohm = $rmid"
if $slices > 1
  let resistance = real(1/(-i(vdrivepb)))
  set rmid_b = "$&resistance"
  echo "flip_b_rmid_ohm = $rmid_b"
end

* capacitance on each output with SP (and SPB) moving with it, outputs driven differentially. the islands
* are held at ac ground, so that the OTA passes no current, which counts Cs whole; cadc is
* the bench's own and is left out
alter @vdrivep[acmag] = 0
alter @vdrivepb[acmag] = 0
alter @vforcep[acmag] = 0.5
alter @vforcen[acmag] = 0.5
alter @vforcen[acphase] = 180
alter cislandp = 1
alter cislandn = 1
ac lin 1 1meg 1meg
let output_load = imag(-i(vforcep))/(2*pi*1meg*0.5)*1e12
let island_load = imag(i(visland_meterp))/(2*pi*1meg*0.5)*1e12
echo "output_load_pf = $&output_load"
echo "island_load_pf = $&island_load"
.endc

.end
