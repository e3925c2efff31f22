.subckt lobar_bias iref en band0 band1 band2 vbb vgb vcas voff hold ilegp ilegn vcc gnd

* enable inverter
xrinv vcc enb gnd rhigh w=0.5u l=30u ; about 80k, 22 ua while enabled
xminv enb en gnd gnd sg13_hv_nmos w=20u l=0.45u ; drives the large header gate, with 4 um the output reached 90% 1.6 ns later at tt

* switched supply
* every mirror pmos sits on vccsw, which is grounded while disabled. an off lv pmos
* with its source on vcc and its drain at 0 v would see the full rail on its gate.
xmhead vccsw enb vcc vcc sg13_hv_pmos w=200u l=0.45u ng=40 ; 80 to 90 mv drop at 1.6 to 1.9 ma, 100u starved the vbb pull-up at slow_cold

* core base reference
xqref iref vbb eref gnd npn13G2 Nx=1 ; 0.5 ma from iref, its vbe and rref set vbb for the core
xrref eref gnd gnd rsil w=0.5u l=88.3u ; about 1.26 kohm, sets vbb near 1.45 v and 7 ma per core side at code 0, tt
* the follower gate sits a vbe below iref, so the pin settles 0.1 to 0.2 v above
* vbb and qref keeps its b-c junction reverse biased
* xqls and xqkick take their collectors from vcc. on vccsw the iref pin rose
* 0.7 to 0.9 v above the header's output during start-up and hard-saturated both.
xqls vcc iref gls gnd npn13G2 Nx=1 ; level shift
xrls gls gnd gnd rhigh w=0.5u l=6u ; about 20k, 30 to 45 ua, so gls follows iref down after the kick; at 39k it discharged the shunt's gate too slowly and vbb rang
xmfb sinkb gls vbb vbb sg13_lv_pmos w=20u l=0.13u ng=4 ; shunt follower on vbb, narrow for a larger vsg that keeps iref low
xqsb sinkb sinkb gnd gnd npn13G2 Nx=1 ; lifts the follower drain
xmup vbb pg vccsw vccsw sg13_lv_pmos w=45u l=0.5u ng=9 ; 0.42 ma, about three times the base current of the oscillating core
* while vbb is low the iref pin rises and this follower charges the tank's
* base nodes with beta times iref. once qref takes the current the pin falls
* to about 0.15 v above vbb and the follower is off.
xqkick vcc iref vbb gnd npn13G2 Nx=1 selft=0 ; startup, no self-heating in a device that idles at zero current
xciref izer gnd cap_cmim w=8.16u l=8.16u ; 100 ff, dominant pole of the vbb loop (-8 deg without it), 200 ff kept iref high for longer after the kick
xrzer iref izer gnd rppd w=1u l=7.5u ; about 2 kohm, a zero near 0.8 ghz: 85 to 93 deg of margin, 52 to 57 without it

* derived current
xqx pg vbb ex gnd npn13G2 Nx=1 ; 0.4 ma copy of iref, charges the mirror gates in about 1.5 ns
xrx ex gnd gnd rsil w=0.5u l=114.4u ; 1.3 rref, same rsil family as rref
xmpg pg pg vccsw vccsw sg13_lv_pmos w=40u l=0.5u ng=8 ; pg sits at 0.88 to 1.16 v over the corners, 0.26 to 0.58 v below vbb

* buffer gate bias
xmgo vgb pg vccsw vccsw sg13_lv_pmos w=42.8u l=0.5u ng=8 ; 0.4 ma, charges the buffer gate network in about 1.5 ns
xmgd vgb vgb gnd gnd sg13_lv_nmos w=1.8u l=0.13u ng=1 ; 1/22 of the 40 um buffer device at 0.4 ma, 0.2 db more output where ss transistors leave the upper bands weakest

* cascode base reference
* qc keeps its b-c junction forward biased by 0.35 to 0.5 v. a shift that lifts
* ycas to vcas leaves xmco no headroom under vccsw at slow_cold (vcas 1.58 v).
xmco ycas pg vccsw vccsw sg13_lv_pmos w=20u l=0.5u ng=4 ; 0.2 ma into qc
xqc ycas vcas ec gnd npn13G2 Nx=1 ; vbe reference for the cascode
xcycas ycas gnd cap_cmim w=8u l=8u ; 96 ff, dominant pole of the vcas loop, 46 deg at fast_hot without it
xrc ec gnd gnd rppd w=1u l=13u ; rppd for its low tempco, buffer drain at 0.56 v at tt to keep the cascode vce down
xmfc sinkc ycas vcas vcas sg13_lv_pmos w=40u l=0.13u ng=8 ; same follower as on vbb
xqsc sinkc sinkc gnd gnd npn13G2 Nx=1 ; lifts the follower drain
xmcup vcas pg vccsw vccsw sg13_lv_pmos w=20u l=0.5u ng=4 ; 190 ua, room for 2 x 40 ua of cascode base current
xqcas vccsw ycas vcas gnd npn13G2 Nx=1 selft=0 ; startup follower for the cascode decoupling, off once qc conducts

* bank off-state level
xmvo voff pg vccsw vccsw sg13_lv_pmos w=20u l=0.5u ng=4 ; 0.2 ma, the bank's level resistors take up to 0.13 ma at code 7
xqvd voff vbo gnd gnd npn13G2 Nx=1 ; shunt, 1.09 vbe
xrvo1 voff vbo gnd rhigh w=1u l=3u ; about 4k
xrvo2 vbo gnd gnd rhigh w=1u l=33u ; about 44k
xcvo voff gnd cap_cmim w=13u l=13u ; 254 ff, dominant pole of the shunt loop

* core current legs
xmlo nleg pg vccsw vccsw sg13_lv_pmos w=10u l=0.5u ng=2 ; 0.1 ma reference
xmld nleg nleg gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ; unit leg is 9 times this device
xmlp0 dlp0 nleg gnd gnd sg13_lv_nmos w=36u l=0.13u ng=18 ; unit, about 0.77 ma at 0.4 v
xslp0 ilegp band0 dlp0 gnd sg13_lv_nmos w=28u l=0.13u ng=14 ; switch
xmlp1 dlp1 nleg gnd gnd sg13_lv_nmos w=72u l=0.13u ng=36 ; two units
xslp1 ilegp band1 dlp1 gnd sg13_lv_nmos w=56u l=0.13u ng=28 ; switch
xmlp2 dlp2 nleg gnd gnd sg13_lv_nmos w=144u l=0.13u ng=72 ; four units
xslp2 ilegp band2 dlp2 gnd sg13_lv_nmos w=112u l=0.13u ng=56 ; switch
xmln0 dln0 nleg gnd gnd sg13_lv_nmos w=36u l=0.13u ng=18 ; as xmlp0
xsln0 ilegn band0 dln0 gnd sg13_lv_nmos w=28u l=0.13u ng=14 ; as xslp0
xmln1 dln1 nleg gnd gnd sg13_lv_nmos w=72u l=0.13u ng=36 ; as xmlp1
xsln1 ilegn band1 dln1 gnd sg13_lv_nmos w=56u l=0.13u ng=28 ; as xslp1
xmln2 dln2 nleg gnd gnd sg13_lv_nmos w=144u l=0.13u ng=72 ; as xmlp2
xsln2 ilegn band2 dln2 gnd sg13_lv_nmos w=112u l=0.13u ng=56 ; as xslp2

* disable pull-downs
xmsi iref enb gnd gnd sg13_hv_nmos w=16u l=0.45u ; holds iref below 0.15 v, with 4 um it floated to 0.97 v at ss, 125 c
xmsb vbb enb gnd gnd sg13_hv_nmos w=2u l=0.45u ; core off below 1 na
xmsg vgb enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; only leakage to hold
xmsc vcas enb gnd gnd sg13_hv_nmos w=2u l=0.45u ; discharges the cascode bases
xmsy ycas enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; only leakage to hold
xmss vccsw enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; only leakage to hold
xmsp pg enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; only leakage to hold
xmsl nleg enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; only leakage to hold
xmsv voff enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; holds the bank level at 0 v

* start-up pulse
* the vccsw edge lifts kp through xckp, and xmkp pulls pg down until kp decays.
* every mirror then runs at several times its current while vbb, vgb and vcas
* charge; without it vcas took 3 ns to reach 1.58 v at slow_cold.
xckp vccsw kp cap_cmim w=4u l=4u ; 24 ff
xrkp kp gnd gnd rhigh w=0.5u l=18u ; about 48k, holds pg low for about 1.5 ns at slow_cold, 27k ended it before vcas was up
xmkp pg kp gnd gnd sg13_lv_nmos w=4u l=0.13u ; holds vccsw - pg below 0.95 v, far inside the lv gate rating

* varactor anode hold
* while vbb rises, hold follows it through xchold and saturates the npn on each varactor
* anode in lobar_var, so the coupling caps do not carry the anodes above their cathodes.
* forward biased at enable, the junctions held off the start at vtune 0 v until the
* anodes had decayed through their 2.5 kohm bias resistors
xchold vbb hold cap_cmim w=13u l=13u ; 254 ff, about 1.3 v on hold at the end of the vbb rise
xrhold hold gnd gnd rhigh w=0.5u l=4.4u ; about 12k, hold falls under a vbe 1 to 2 ns after vbb settles
xmclamp hold gnd gnd gnd sg13_lv_nmos w=1u l=0.13u ; drain diode catches the negative edge when vbb falls at disable

* hot compensation
* rsil's tempco lifts vbb towards the supply at 125 c, where the b-c junction of the core
* then nears forward bias at the swing peaks (pushing) while the core's gain falls. above
* about 90 c a vbe-multiplier threshold on vbb, near 2.2 vbe, conducts: three times its
* current is taken out of rref, which holds vbb down, and 90 times it enters each core
* emitter node behind its choke, which restores the r_e current. it is off below about 60 c
xqh1 ph vbb eh gnd npn13G2 Nx=1 selft=0 ; follower into the threshold, no current while cool
xrh eh th gnd rppd w=1u l=1.7u ; about 500 ohm, softens the threshold to 2 kohm per ua-decade
xqh2 th tb gnd gnd npn13G2 Nx=1 selft=0 ; vbe multiplier, with xqh1 10 ua at vbb 1.34 v at 125 c and 1.62 v at 27 c
xra th tb gnd rhigh w=0.5u l=37u ; about 100k, ratio with xrb sets the 2.2 vbe
xrb tb gnd gnd rhigh w=0.5u l=167u ; about 455k, under 2 ua through the divider
xmph ph ph vccsw vccsw sg13_lv_pmos w=4u l=0.5u ng=1 ; mirror input
xrph vccsw ph gnd rhigh w=0.5u l=73u ; about 200k, carries the divider's current so the copies stay off while cool
xmpc nh ph vccsw vccsw sg13_lv_pmos w=4u l=0.5u ng=1 ; copy for the nmos outputs
xmnh nh nh gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; output reference
xmhr eref nh gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; 3x out of rref, 0.13 v off vbb at tt, 125 c and 1.71 v
xmhp ilegp nh gnd gnd sg13_lv_nmos w=90u l=0.13u ng=45 ; 90x into the emitter node, about 2 ma at tt, 125 c
xmhn ilegn nh gnd gnd sg13_lv_nmos w=90u l=0.13u ng=45 ; as xmhp
xmpv vgb ph vccsw vccsw sg13_lv_pmos w=32u l=0.5u ng=4 ; 8x into the buffer gate reference, output power at 125 c and 1.71 v
xmsh ph enb gnd gnd sg13_hv_nmos w=1u l=0.45u ; only leakage to hold

.ends lobar_bias
