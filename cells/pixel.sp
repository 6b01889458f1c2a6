* gannet-quench pixel
.subckt pixel anode hbias sel sel_n col rowline colline vdd vss

* limiter pair, also the reset path
xsw anode sw lim vss sg13_hv_nmos w=3u l=0.45u  ; about 200 ohm, small beside the limiter
xlim lim vss vss rppd w=1u l=5.4u  ; 1.4 kohm, avalanche balances near 2.1 V at 1.3 mA

* anode sense, NMOS-heavy, trips at 1.1 to 1.2 V
xsen_n sn anode vss vss sg13_hv_nmos w=4u l=0.45u
xsen_p sn anode vdd vdd sg13_hv_pmos w=2u l=0.45u  ; fast enough to set the arm latch in a 0.25 ns dip

* quench pull-up
xq anode qn vdd vdd sg13_hv_pmos w=3u l=0.45u  ; only lifts the self-quenched anode from 2.45 V

* hold latch, set in one gate by a trip while armed, cleared by the timer
xh_pa hold_m sn vdd vdd sg13_hv_pmos w=3u l=0.45u  ; wide series pair, the quench waits on it
xh_pb hold dn hold_m vdd sg13_hv_pmos w=3u l=0.45u
xh_pc hold hb vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xh_na hold_n sn vss vss sg13_hv_nmos w=1.5u l=0.45u
xh_nb hold_n dn vss vss sg13_hv_nmos w=1.5u l=0.45u
xh_nc hold hb hold_n vss sg13_hv_nmos w=1.5u l=0.45u
xhb_n1 hb ready hb_m vss sg13_hv_nmos w=1u l=0.45u
xhb_n2 hb_m hold vss vss sg13_hv_nmos w=1u l=0.45u
xhb_p1 hb ready vdd vdd sg13_hv_pmos w=1.5u l=0.45u
xhb_p2 hb hold vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xh2_n held hb vss vss sg13_hv_nmos w=1u l=0.45u
xh2_p held hb vdd vdd sg13_hv_pmos w=2u l=0.45u

* break-before-make: the switch opens before the quench turns on, and back
* The quench follows the hold itself, not hb, so that a hold set after a
* stalled reset keeps the quench on while the timer capacitor is still being
* emptied.
xw_n1 sw hold vss vss sg13_hv_nmos w=2u l=0.45u
xw_n2 sw qoff vss vss sg13_hv_nmos w=0.5u l=0.45u
xw_p1 sw_m hold vdd vdd sg13_hv_pmos w=4u l=0.45u
xw_p2 sw qoff sw_m vdd sg13_hv_pmos w=4u l=0.45u
xhn_n hold_b hold vss vss sg13_hv_nmos w=1u l=0.45u
xhn_p hold_b hold vdd vdd sg13_hv_pmos w=2u l=0.45u
xqo_n1 qon hold_b vss vss sg13_hv_nmos w=1.5u l=0.45u
xqo_n2 qon sw vss vss sg13_hv_nmos w=0.5u l=0.45u
xqo_p1 qon_m hold_b vdd vdd sg13_hv_pmos w=2u l=0.45u
xqo_p2 qon sw qon_m vdd sg13_hv_pmos w=2u l=0.45u
xqn_n qn qon vss vss sg13_hv_nmos w=2u l=0.45u
xqn_p qn qon vdd vdd sg13_hv_pmos w=1u l=0.45u

* interlock read back from the quench gate
* The switch may close only once qn is high enough to hold the quench PMOS off,
* so this inverter trips high: a weak NMOS against a strong PMOS.
xqf_n qoff qn vss vss sg13_hv_nmos w=0.3u l=0.9u
xqf_p qoff qn vdd vdd sg13_hv_pmos w=2u l=0.45u

* arm latch, set once the anode is below the trip or by a stalled reset
xd_n1 dn sn vss vss sg13_hv_nmos w=1.5u l=0.45u
xd_n2 dn stall vss vss sg13_hv_nmos w=1.5u l=0.45u
xd_n3 dn arm vss vss sg13_hv_nmos w=0.5u l=0.45u
xd_p1 dn_m1 sn vdd vdd sg13_hv_pmos w=2u l=0.45u
xd_p2 dn_m2 stall dn_m1 vdd sg13_hv_pmos w=2u l=0.45u
xd_p3 dn arm dn_m2 vdd sg13_hv_pmos w=2u l=0.45u
xa_n1 arm held vss vss sg13_hv_nmos w=1u l=0.45u
xa_n2 arm dn vss vss sg13_hv_nmos w=1u l=0.45u
xa_p1 arm_m held vdd vdd sg13_hv_pmos w=3u l=0.45u
xa_p2 arm dn arm_m vdd sg13_hv_pmos w=3u l=0.45u

* reset timeout, run from the switch closing and cleared by the hold
* An rppd RC, so that it tracks the anode's own fall through the limiter over
* process, temperature and supply.
xto_p to_c hb vdd vdd sg13_hv_pmos w=1u l=0.45u
xto_n to_c sw to_r vss sg13_hv_nmos w=1u l=0.45u
xto_r to_r vss vss rppd w=0.5u l=5.5u b=2  ; about 1.5 times the anode's fall below the stall trip
xto_c vss to_c vss vss sg13_hv_nmos w=1.5u l=1.5u
xto1_n timeout to_c vss vss sg13_hv_nmos w=1u l=0.45u
xto1_p timeout to_c vdd vdd sg13_hv_pmos w=2u l=0.45u

* stalled reset: a photon fired the SPAD while the switch pulled the anode
* down, and the avalanche holds it above the trip. Once the timeout has run,
* an anode still above about 1.4 V opens the switch and starts the quench at
* once, and sets the arm latch so that the hold follows.
xst_n1 stall_n timeout stall_m vss sg13_hv_nmos w=3u l=0.45u
xst_n2 stall_m anode vss vss sg13_hv_nmos w=0.7u l=0.45u  ; with xst_p2 sets the 1.3 to 1.6 V trip
xst_p1 stall_n timeout vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xst_p2 stall_n anode vdd vdd sg13_hv_pmos w=1.2u l=0.45u
xsi_n stall stall_n vss vss sg13_hv_nmos w=1.5u l=0.45u
xsi_p stall stall_n vdd vdd sg13_hv_pmos w=3u l=0.45u
xw_n3 sw stall vss vss sg13_hv_nmos w=4u l=0.45u  ; beats the switch's pull-up pair
xhn_s hold_b stall vss vss sg13_hv_nmos w=4u l=0.45u

* hold-off current turned around
xtd hbias hbias vss vss sg13_hv_nmos w=1u l=4u  ; about 1 V at 2 uA, long for matching
xtm tp hbias vss vss sg13_hv_nmos w=1u l=4u
xtp tp tp vdd vdd sg13_hv_pmos w=2u l=4u
xto tcap tp vdd vdd sg13_hv_pmos w=2u l=4u  ; 1:1, stays saturated up to the trip

* timer capacitor, NMOS to vss
* Its channel and body sit on vss, the rail that the trip is referred to, so a
* supply step in mid-ramp barely reaches tcap. Below its threshold it is in
* depletion, and the trip lies a fixed overdrive above that same threshold, so
* the charge to the trip holds over temperature and process.
xtc vss tcap vss vss sg13_hv_nmos w=6.4u l=4u  ; with the 7.4 fF of drawn tcap wire, codes 0 and 31 keep 5% inside the range

* discharge while armed
xtr tcap arm vss vss sg13_hv_nmos w=2u l=0.45u  ; empties the capacitor within the armed interval

* threshold stage, an NMOS on a fixed pull-up, then a high-trip inverter
* There is no regenerative feedback around the stage. With it the simulator
* stopped at the snap, and the high trip of the inverter gives most of its speed.
* The pull-up works in triode, so the trip current follows the hole mobility
* and the NMOS overdrive at the trip holds from -20 C to 85 C.
* The NMOS is 0.7 um long so that its threshold follows the capacitor's over process.
xth_n thr tcap vss vss sg13_hv_nmos w=0.7u l=0.7u
xth_p thr vss vdd vdd sg13_hv_pmos w=0.3u l=2u  ; 8 to 19 uA at the trip, independent of the code
xth_r thr dn vdd vdd sg13_hv_pmos w=1u l=0.45u  ; lifts the node at once when armed
xex_n expire vdd vss vss sg13_hv_nmos w=0.3u l=4u  ; weak, trips high, gated from vdd to unload thr
xex_p expire thr vdd vdd sg13_hv_pmos w=2u l=0.45u
xrd_n ready expire vss vss sg13_hv_nmos w=1.5u l=0.45u
xrd_p ready expire vdd vdd sg13_hv_pmos w=1u l=0.45u

* output one-shot
* The resistor is folded in three stripes, whose two bends bring its body to 66 um.
xos_r held os_c vss rppd w=0.5u l=21.51u b=2  ; with the MOS capacitor, about 4.5 ns to half supply
xos_c vss os_c vss vss sg13_hv_nmos w=6.5u l=6.5u
xos_d os_c hb vss vss sg13_hv_nmos w=1u l=0.45u  ; ready again within the 0.3 ns armed interval
xoi_n os_n os_c vss vss sg13_hv_nmos w=0.5u l=0.45u
xoi_p os_n os_c vdd vdd sg13_hv_pmos w=1u l=0.45u
xop_n1 pn held pn_m vss sg13_hv_nmos w=1u l=0.45u
xop_n2 pn_m os_n vss vss sg13_hv_nmos w=1u l=0.45u
xop_p1 pn held vdd vdd sg13_hv_pmos w=1u l=0.45u
xop_p2 pn os_n vdd vdd sg13_hv_pmos w=1u l=0.45u

* output inverter, column gate and statistics pull-downs
xout_n out pn vss vss sg13_hv_nmos w=1u l=0.45u
xout_p out pn vdd vdd sg13_hv_pmos w=2u l=0.45u
xtg_n out sel col vss sg13_hv_nmos w=1u l=0.45u  ; small, the seven idle gates load the bus
xtg_p out sel_n col vdd sg13_hv_pmos w=1u l=0.45u
xrow rowline out vss vss sg13_hv_nmos w=1u l=0.45u
xcol colline out vss vss sg13_hv_nmos w=1u l=0.45u
.ends pixel
