"""Types out cells/lerhold_clkgen.spice: static CMOS gates, the non-overlap pair and the TE, TSEL and R12 latches."""

import pathlib

lines=[]
def m(name,d,g,s,b,typ,w,l=0.15):
    a=0.29*w; p=2*(w+0.29)
    lines.append(f"x{name} {d} {g} {s} {b} sky130_fd_pr__{typ} w={w:g} l={l:g} ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
def inv(name,a,y,wn,wp,l=0.15):
    m(name+"n",y,a,"VSS","VSS","nfet_01v8",wn,l)
    m(name+"p",y,a,"VDD","VDD","pfet_01v8",wp,l)
def nand(name,ins,y,wn,wp):
    k=len(ins); prev="VSS"
    for i,a in enumerate(ins):
        node=y if i==k-1 else f"{name}_{i}"
        m(f"{name}n{i}",node,a,prev,"VSS","nfet_01v8",wn)
        prev=node
    for i,a in enumerate(ins):
        m(f"{name}p{i}",y,a,"VDD","VDD","pfet_01v8",wp)
def tg(name,a,b,en,enb,wn=0.42,wp=0.84):
    m(name+"n",a,en,b,"VSS","nfet_01v8",wn)
    m(name+"p",a,enb,b,"VDD","pfet_01v8",wp)
def label(t):
    lines.append(""); lines.append(t)

SN,SP=0.84,1.68
label("* clock input")
inv("ckin","CLK","CKN",1,2)
inv("ckbuf","CKN","CKI",2,4)

label("* track side of the non-overlap pair")
lines.append("* five long inverters give the p1e lead at ff_cold and keep p2 within 3 ns at ss_hot")
nand("nand1",["CKI","FB2"],"N1",1.68,1.68)
CH=dict(wn=0.42,wp=0.84,l=0.25)
prev="N1"
for i in range(5):
    out="P1A" if i==4 else f"D1_{i}"
    inv(f"delay1_{i}",prev,out,**CH); prev=out

label("* early track phase")
nand("nande",["CKI","P1A"],"G1E",2,2)
inv("drve","G1E","P1E",2,4)
inv("drveb","P1E","P1EB",3,6)

label("* track phases")
nand("nand1d",["P1A","VDD"],"G1",2,2)
inv("drv1","G1","P1",2,4)
inv("drv1b","P1","P1B",3,6)
nand("nand1s",["P1A","TEN"],"G1S",1,1)
inv("drv1s","G1S","P1S",1,2)
inv("drv1sb","P1S","P1SB",1.5,3)
nand("nand1t",["P1A","TER"],"G1T",1,1)
lines.append("* the test switches of both slices put about 0.5 pF on P1TB, which the done gate waits for")
inv("drv1t","G1T","P1T",3,6)
inv("drv1tb","P1T","P1TB",6,12)
nand("nand1r",["P1A","TEN","R12R"],"G1R",1.5,1)
inv("drv1r","G1R","P1R",1,2)
inv("drv1rb","P1R","P1RB",1.5,3)

label("* track phases all open")
nand("done1",["P1B","P1SB","P1TB","P1RB"],"H1",1.68,0.84)
inv("fb1","H1","FB1",SN,SP)

label("* hold side of the non-overlap pair")
lines.append("* the same chain sets the non-overlap")
nand("nand2",["CKN","FB1"],"N2",1.68,1.68)
prev="N2"
for i in range(5):
    out="P2A" if i==4 else f"D2_{i}"
    inv(f"delay2_{i}",prev,out,**CH); prev=out

label("* hold phases")
nand("nand2d",["P2A","VDD"],"G2",3,3)
inv("drv2","G2","P2",4,8)
inv("drv2b","P2","P2B",6,12)
nand("nand2t",["P2A","TER","TSELR"],"G2T",1.5,1)
inv("drv2t","G2T","P2T",1.5,3)
inv("drv2tb","P2T","P2TB",2,4)
nand("nand2r",["P2A","R12R"],"G2R",2,2)
inv("drv2r","G2R","P2R",3,6)
inv("drv2rb","P2R","P2RB",4,8)

label("* hold phases all open")
nand("done2",["P2B","P2TB","P2RB"],"H2",1.26,0.84)
inv("fb2","H2","FB2",SN,SP)

def latch(name,d,q,qb,en,enb):
    # transparent while en is high: d -> node, node -> qb, qb -> q, q fed back while en is low
    tg(name+"in",d,name.upper()+"N",en,enb)
    inv(name+"i1",name.upper()+"N",qb,SN,SP)
    inv(name+"i2",qb,q,0.42,0.84)
    tg(name+"fb",q,name.upper()+"N",enb,en)

label("* test enable and select, taken when the hold phases have opened")
lines.append("* the slave opens at FB2 and settles two gates before P1A rises, so a track phase never starts on a moving TE")
latch("temaster","TE","TEM","TEMB","H2","FB2")
latch("teslave","TEMB","TESQ","TES","FB2","H2")
inv("ten","TES","TEN",1,2)
inv("ter","TEN","TER",1,2)
latch("selmaster","TSEL","SELM","SELMB","H2","FB2")
latch("selslave","SELMB","SELQ","SELS","FB2","H2")
inv("tseln","SELS","TSELN",0.42,0.84)
inv("tselr","TSELN","TSELR",1,2)

label("* range select, taken like TE")
latch("r12master","R12","R12M","R12MB","H2","FB2")
latch("r12slave","R12MB","R12Q","R12S","FB2","H2")
inv("r12n","R12S","R12N",1,2)
inv("r12r","R12N","R12R",1,2)
inv("r12l","R12N","R12L",1,2)
inv("r12lb","R12L","R12LB",1,2)

ports = "VDD VSS CLK TE TSEL R12 P1E P1EB P1 P1B P1S P1SB P1T P1TB P2 P2B P2T P2TB P1R P1RB P2R P2RB R12L R12LB"
text = [
    "* typed out by cells/lerhold_clkgen.py; edit the script and run it again",
    f".subckt lerhold_clkgen {ports}",
    *lines,
    "",
    ".ends lerhold_clkgen",
]
pathlib.Path(__file__).with_suffix(".spice").write_text("\n".join(text) + "\n")
