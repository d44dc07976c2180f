.subckt gt_bias VCC VSS VREF EN IDAC IBUF IDET VD VR VBB READY

* OTA TAIL BIAS
* The tail current comes from VCC through XRB alone, never from I0, so the loop
* has no state in which the OTA is dead. This is the start-up path.
XRB VCC NB VSS rhigh w=0.5u l=60u                  ; about 4 uA at tt
XMB0 NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 TAIL NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 TAIL NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* START-UP BOOST
* While the pair is out of balance a short device adds 9 to 13 tail units, so the OTA slews OG through its
* 3.5 pF of gate and MIM several times faster than on its 8 uA. It is off once BAL rises, well before the
* loop settles, so the phase margin is the plain tail's.
XMBS TAIL BALN BT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBT BT NB VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u           ; short, light on NB

* OTA
XMA OD F TAIL VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u       ; NMOS pair, tail stays above 0.2 V at ss_cold
XMB OG VREF TAIL VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XML1 OD OD VCC VCC sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u      ; same density as XMP0, so OD sits at OG
XML2 OG OD VCC VCC sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* PASS DEVICE AND R1
* The OTA drives a PMOS pass device rather than an NMOS follower. A follower would
* need its drain above VREF + 0.1 V under a PMOS diode of V_SG 0.64 V, which
* VCC = 1.14 V cannot give.
XMP0 FP OG VCC VCC sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u    ; unit, V_SD near 0.3 V at ss_cold
XRS FP F VSS rppd w=2u l=38u                       ; lifts FP to NC so the pass and XMP4 see the same V_SD
XR1A F F1 VSS rppd w=2u l=30.5u                    ; R1, three 4 kohm units
XR1B F1 F2 VSS rppd w=2u l=30.5u
XR1C F2 VSS VSS rppd w=2u l=30.5u
XCC VCC OG cap_cmim w=30u l=30u                    ; dominant pole, 72 deg or more at every corner
CWF F VSS 10f                                      ; wire
CWG OG VSS 20f                                     ; wire

* PMOS OUTPUTS
XMP1 IBUF OG VCC VCC sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u   ; two units for 100 uA
XMP2 IBUF OG VCC VCC sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XMP3 IDET OG VCC VCC sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XMP4 NC OG VCC VCC sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

* NMOS OUTPUTS
* XMC0 stacks a second V_GS on the reference, so XMC2 holds NX at NR and the
* V_T sink keeps 10 I0 within 1 % although VD sits 0.4 V above NR.
XMC0 NC NC NR VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMN0 NR NR VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u       ; long, the sinks see 0.5 to 0.9 V
XMN1 IDAC NR VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u     ; no cascode, IDAC falls to 0.5 V at ss_cold
XMC2 VD NC NX VSS sg13_lv_nmos w=400u l=1u ng=80 as=89p ad=76p ps=526u pd=430u
XMN2 NX NR VSS VSS sg13_lv_nmos w=200u l=4u ng=40 as=53p ad=38p ps=321u pd=215u       ; k = 10, 500 uA into R_T

* SWING TARGET
* R_T is ten parallel pairs of R1 units carrying 10 I0, so V_T stays 2 VREF / 3 and VD sits on 800 ohm.
* The follower base currents move with the shape of the collector peaks, and on 8 kohm they moved VD
* for about 5 ns after every change of the ring amplitude.
XRR VCC VR VSS rppd w=40u l=1u                     ; 8 ohm, VR within 5 mV of VCC
XRTA0 VR VT0 VSS rppd w=2u l=30.5u                 ; R_T, 20 units of R1
XRTB0 VT0 VD VSS rppd w=2u l=30.5u
XRTA1 VR VT1 VSS rppd w=2u l=30.5u
XRTB1 VT1 VD VSS rppd w=2u l=30.5u
XRTA2 VR VT2 VSS rppd w=2u l=30.5u
XRTB2 VT2 VD VSS rppd w=2u l=30.5u
XRTA3 VR VT3 VSS rppd w=2u l=30.5u
XRTB3 VT3 VD VSS rppd w=2u l=30.5u
XRTA4 VR VT4 VSS rppd w=2u l=30.5u
XRTB4 VT4 VD VSS rppd w=2u l=30.5u
XRTA5 VR VT5 VSS rppd w=2u l=30.5u
XRTB5 VT5 VD VSS rppd w=2u l=30.5u
XRTA6 VR VT6 VSS rppd w=2u l=30.5u
XRTB6 VT6 VD VSS rppd w=2u l=30.5u
XRTA7 VR VT7 VSS rppd w=2u l=30.5u
XRTB7 VT7 VD VSS rppd w=2u l=30.5u
XRTA8 VR VT8 VSS rppd w=2u l=30.5u
XRTB8 VT8 VD VSS rppd w=2u l=30.5u
XRTA9 VR VT9 VSS rppd w=2u l=30.5u
XRTB9 VT9 VD VSS rppd w=2u l=30.5u
XCT VR VD cap_cmim w=20u l=20u                     ; holds V_T against detector kickback

* READY MONITOR
* READY tells gt_por that I0, the mirrors and the swing target are up. Each check sets a copy of one loop
* current against a fraction of another, drawn as fingers of the devices they copy, so neither has a
* threshold of its own to spread over the corners. A stack of N fingers carries 1 / N of one.
* BAL: the pair is in balance once XMA carries half an XMB unit, so F is within about 40 mV of VREF.
XMRA BAL OD VCC VCC sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; XML1 / 2, light on OD
XMRB BAL NB RB1 VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; stack of four, XMB0 / 4
XMRC RB1 NB RB2 VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRN RB2 NB RB3 VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRO RB3 NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* LAG: the NMOS mirrors trail OG until they carry three quarters of I0. NR charges over 10 pF of mirror
* gates, so from I0 alone it would lag OG by about 30 to 50 ns.
XMRD LAG OG VCC VCC sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u        ; I0 / 16
XMRE LAG NR RL1 VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u        ; I0 / 12 once NR is up
XMRF RL1 NR RL2 VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMRM RL2 NR VSS VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* Both start before any copy conducts, so on a fast ramp the MIMs hold them where they read not ready.
XCB BAL VSS cap_cmim w=5u l=5u
XCL VCC LAG cap_cmim w=5u l=5u

* NR BOOST
* While LAG is high half a PMOS unit adds I0 / 2 into the NC diode. Into the diode it cannot lift the
* NMOS mirrors past 1.5 I0, whenever LAG turns it off.
XMRQ LAGN LAG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRS LAGN LAG VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPT NBST OG VCC VCC sg13_lv_pmos w=40u l=2u ng=8 as=8.5p ad=7.6p ps=48.7u pd=43u
XMPS NC LAGN NBST VCC sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* SUPPLY CHECK
* LOW: VCC is below 1.10 V, six elevenths of it against VREF. Below about 1.05 V the detector's bias pulls VD
* away from VR - V_T, by 30 % at 1.0 V on a slow ramp, so the bias is not ready until VCC is within 4 % of its
* lowest working value.
XRVA VCC VS10 VSS rppd w=1u l=76u                  ; eleven equal units, about 20 kohm each
XRVB VS10 VS9 VSS rppd w=1u l=76u
XRVC VS9 VS8 VSS rppd w=1u l=76u
XRVD VS8 VS7 VSS rppd w=1u l=76u
XRVE VS7 VS6 VSS rppd w=1u l=76u
XRVF VS6 VS5 VSS rppd w=1u l=76u
XRVG VS5 VS4 VSS rppd w=1u l=76u
XRVH VS4 VS3 VSS rppd w=1u l=76u
XRVI VS3 VS2 VSS rppd w=1u l=76u
XRVJ VS2 VS1 VSS rppd w=1u l=76u
XRVK VS1 VSS VSS rppd w=1u l=76u
XMVA LOW VS6 VT0S VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; pulls LOW down once VS6 > VREF
XMVB VSD VREF VT0S VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVC VSD VSD VCC VCC sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVD LOW VSD VCC VCC sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVT VT0S NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; one XMB unit
XCV VCC LOW cap_cmim w=5u l=5u

* READY = BAL AND NOT LAG AND NOT LOW
XMRG BALN BAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRH BALN BAL VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRI READY BALN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRJ READY LAG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRU READY LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRK READY LAG RR VCC sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMRV RR LOW RS VCC sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMRL RS BALN VCC VCC sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
CWR READY VSS 10f                                  ; wire to gt_por

* VBB SWITCH
XMI1 E1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 E1 EN VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3 E2 E1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI4 E2 E1 VCC VCC sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMI5 ENB E2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMI6 ENB E2 VCC VCC sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMSW VBB ENB VCC VCC sg13_lv_pmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228u pd=208u  ; 13 mV at 1 mA, ss_hot
XMPD VBB ENB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

.ends gt_bias
