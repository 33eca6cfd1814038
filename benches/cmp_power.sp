block power, both comparator blocks at 50 MS/s with a 0.98 full-scale sine
.param period=20n fin={50e6*7/64} amplitude={0.98*vdd/4}

.subckt load_inverter in out vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* supplies, only VBLOCK is counted
VBLOCK vblock 0 {vdd}
VLOAD vload 0 {vdd}

* ladder taps
VREFP1 refp1 0 {16*vdd/32}
VREFP2 refp2 0 {17*vdd/32}
VREFP3 refp3 0 {18*vdd/32}
VREFP4 refp4 0 {19*vdd/32}
VREFP5 refp5 0 {20*vdd/32}
VREFP6 refp6 0 {21*vdd/32}
VREFP7 refp7 0 {22*vdd/32}
VREFP8 refp8 0 {23*vdd/32}
VREFN1 refn1 0 {17*vdd/32}
VREFN2 refn2 0 {18*vdd/32}
VREFN3 refn3 0 {19*vdd/32}
VREFN4 refn4 0 {20*vdd/32}
VREFN5 refn5 0 {21*vdd/32}
VREFN6 refn6 0 {22*vdd/32}
VREFN7 refn7 0 {23*vdd/32}

* balanced input
VINP inp 0 SIN({vdd/2} {amplitude} {fin})
VINN inn 0 SIN({vdd/2} {-amplitude} {fin})

* Channel A tracks in odd periods and holds from each even period's start, B the reverse.
* The track clocks cross 0.5 exactly at the hold edges.
VTRACKA tracka 0 PULSE(0 1 {period-5p} 10p 10p {period-10p} {2*period})
VTRACKB trackb 0 PULSE(1 0 {period-5p} 10p 10p {period-10p} {2*period})
.model track sw vt=0.5 vh=0 ron=10 roff=1e12

* ideal track-and-holds, buffered so the blocks cannot disturb the held value
SAP inp holdap tracka 0 track
SBP inp holdbp trackb 0 track
SAN inn holdan tracka 0 track
SBN inn holdbn trackb 0 track
CAP holdap 0 1p
CBP holdbp 0 1p
CAN holdan 0 1p
CBN holdbn 0 1p
EAP inap 0 holdap 0 1
EBP inbp 0 holdbp 0 1
EAN inan 0 holdan 0 1
EBN inbn 0 holdbn 0 1

* steering, each edge centred 0.15 ns after its hold edge
VSELA sela 0 PULSE(0 {vdd} 0.1n 100p 100p {period-100p} {2*period})
VSELB selb 0 PULSE({vdd} 0 0.1n 100p 100p {period-100p} {2*period})

* blocks
* every trim at its middle code, bit 6 high and the rest low
XP inap inbp sela selb refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8
+ 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 vblock 0 cmp_block_p
XN inan inbn sela selb refn1 refn2 refn3 refn4 refn5 refn6 refn7
+ 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock 0 0 0 0 0 0 vblock
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 vblock 0 cmp_block_n

* output loads
XLP1 outp1 loadp1 vload load_inverter
XLP2 outp2 loadp2 vload load_inverter
XLP3 outp3 loadp3 vload load_inverter
XLP4 outp4 loadp4 vload load_inverter
XLP5 outp5 loadp5 vload load_inverter
XLP6 outp6 loadp6 vload load_inverter
XLP7 outp7 loadp7 vload load_inverter
XLP8 outp8 loadp8 vload load_inverter
XLN1 outn1 loadn1 vload load_inverter
XLN2 outn2 loadn2 vload load_inverter
XLN3 outn3 loadn3 vload load_inverter
XLN4 outn4 loadn4 vload load_inverter
XLN5 outn5 loadn5 vload load_inverter
XLN6 outn6 loadn6 vload load_inverter
XLN7 outn7 loadn7 vload load_inverter

.control
tran 10p 1.48u 0 0.5n

* mean over 64 samples after start-up
* The measure's own line goes to /dev/null because sign-off would read it as a figure.
meas tran current avg i(vblock) from=200n to=1.48u > /dev/null
let supply = @vblock[dc]
let power = -1000 * supply * current
echo "power_mw = $&power"
.endc
.end
