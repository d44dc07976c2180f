* gt_prescaler: static divider from the ring's f0 to DIVOUT = f0/64 at the VDDD level

* LATCH
* Single-level latch for a 1.14 V supply. The sense pair and the hold pair each have their own tail, and
* a third transistor in each group (its collector on VCC) takes that group's current whenever its base,
* the clock, rises to the data high level or above. The clock sits on the same levels as the data, so a
* group keeps about half its current at the tie. The hold tail must therefore carry at least about 0.7
* of the sense tail, or a held state yields to the sense pair's half share at low input frequency.
* RC drops the data high level by about 70 mV at tt, so the buffer's clock, which tops out at VCC,
* wins the tie in stage 1. Each later stage is clocked by the one before it, at the tie. In the
* f0/4 and f0/8 stages the clock transistors have twice the emitter area (nc = 2), which moves the
* tie by V_T ln 2 in the clock's favour. Four times that area left too much current in the clock
* transistor at the low clock level and stopped stage 4 at tt.
.subckt gt_prescaler_latch VCC VSS D DB CKS CKH Q QB NREF rl=250 rc=80 ws=28u wh=20u cw=2f nc=1
xsense_a QB D es VSS npn13G2 Nx=1
xsense_b Q DB es VSS npn13G2 Nx=1
xsense_clock VCC CKS es VSS npn13G2 Nx={nc}
xhold_a QB Q eh VSS npn13G2 Nx=1
xhold_b Q QB eh VSS npn13G2 Nx=1
xhold_clock VCC CKH eh VSS npn13G2 Nx={nc}
* tails from the 2u reference diode; L = 0.13 um keeps the emitter nodes light, and V_DS is 0.18 V at ss_cold
xtail_sense es NREF VSS VSS sg13_lv_nmos w={ws} l=0.13u ng=8 as={ws*0.17e-6} ad={ws*0.17e-6} ps={ws*1.1+2e-6} pd={ws*1.1+2e-6}
xtail_hold eh NREF VSS VSS sg13_lv_nmos w={wh} l=0.13u ng=8 as={wh*0.17e-6} ad={wh*0.17e-6} ps={wh*1.1+2e-6} pd={wh*1.1+2e-6}
xtop VCC top VSS rppd w=4u l={rc/260*4u}
xload_q top Q VSS rppd w=1u l={rl/260*1u}
xload_qb top QB VSS rppd w=1u l={rl/260*1u}
cwire_q Q VSS {cw}
cwire_qb QB VSS {cw}
cwire_es es VSS 1f
cwire_eh eh VSS 1f
.ends gt_prescaler_latch

.subckt gt_prescaler VCC VDDD VSS TAP DIVOUT

* REFERENCE
* V_BE / R, about 58 uA at tt into the unit diode. The old VCC - V_GS over an rppd fell by a third at
* ss_cold and rose by half at ff_hot. ref_q holds its own V_BE across ref_rb, and ref_n feeds the
* PMOS mirror until the current in ref_rb equals it. ref_rx pulls ref_x high while ref_q is off, so
* the loop starts on its own. ref_cc splits the poles at ref_x and ref_b; without it the loop rang.
xref_rb ref_b VSS VSS rppd w=0.5u l=26u
xref_q ref_x ref_b VSS VSS npn13G2 Nx=1
xref_rx VCC ref_x VSS rppd w=0.5u l=38u
xref_cc ref_x ref_b cap_cmim w=14u l=14u
xref_n ref_p ref_x VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xref_pd ref_p ref_p VCC VCC sg13_lv_pmos w=8u l=0.5u ng=2 as=1.4p ad=1p ps=10u pd=9u
xref_pb ref_b ref_p VCC VCC sg13_lv_pmos w=8u l=0.5u ng=2 as=1.4p ad=1p ps=10u pd=9u
xref_po nref ref_p VCC VCC sg13_lv_pmos w=8u l=0.5u ng=2 as=1.4p ad=1p ps=10u pd=9u
xref nref nref VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
cref nref VSS 0.2p

* INPUT
* TAP sits near VCC - V_BE, so it is AC coupled into bases held at VCC; 40 fF is about 8 x the base
xin_c TAP in_p cap_cmim w=5.2u l=5.2u
xin_rp VCC in_p VSS rppd w=0.5u l=38u
xin_rn VCC in_n VSS rppd w=0.5u l=38u
xin_dec in_n VSS cap_cmim w=10u l=10u
cwire_tap TAP VSS 2f

* PREAMPLIFIER
* 0.6 mA in 250 ohm, 0.15 V; the buffer bases are its only load
xpre_a pre_n in_p pre_e VSS npn13G2 Nx=1
xpre_b pre_p in_n pre_e VSS npn13G2 Nx=1
xpre_tail pre_e nref VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=4.1p ad=4.1p ps=28.4u pd=28.4u
xpre_lp VCC pre_p VSS rppd w=1u l=0.96u
xpre_ln VCC pre_n VSS rppd w=1u l=0.96u
cwire_pre_p pre_p VSS 2f
cwire_pre_n pre_n VSS 2f

* CLOCK BUFFER
* 1 mA in 300 ohm; DC coupled so the clock high level is VCC, above the first latches' data high level
xbuf_a ckb pre_p buf_e VSS npn13G2 Nx=1
xbuf_b ck pre_n buf_e VSS npn13G2 Nx=1
xbuf_tail buf_e nref VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=46u pd=46u
xbuf_lp VCC ck VSS rppd w=1u l=1.15u
xbuf_ln VCC ckb VSS rppd w=1u l=1.15u
cwire_ck ck VSS 3f
cwire_ckb ckb VSS 3f

* DIVIDE BY 2, f0 IN
* sense 0.7 mA, hold 0.5 mA; with an ideal 0.15 V clock this pair divides 37.8 and 46.2 GHz at every corner
xm1 VCC VSS s1b s1 ck ckb m1 m1b nref gt_prescaler_latch rl=250 rc=80 ws=28u wh=20u cw=2f
xs1 VCC VSS m1 m1b ckb ck s1 s1b nref gt_prescaler_latch rl=250 rc=80 ws=28u wh=20u cw=2f

* DIVIDE BY 2, f0/2 IN
* equal tails from here on, so the tie at the clock high level never lets a held state go
xm2 VCC VSS s2b s2 s1 s1b m2 m2b nref gt_prescaler_latch rl=500 rc=207 ws=10u wh=10u cw=2f
xs2 VCC VSS m2 m2b s1b s1 s2 s2b nref gt_prescaler_latch rl=500 rc=207 ws=10u wh=10u cw=2f

* DIVIDE BY 2, f0/4 IN
* clock transistors Nx = 2 here and in the next stage; at the tie stage 4 ran free at 37.8 GHz when fast
xm3 VCC VSS s3b s3 s2 s2b m3 m3b nref gt_prescaler_latch rl=1000 rc=525 ws=4.8u wh=4.8u cw=2f nc=2
xs3 VCC VSS m3 m3b s2b s2 s3 s3b nref gt_prescaler_latch rl=1000 rc=525 ws=4.8u wh=4.8u cw=2f nc=2

* DIVIDE BY 2, f0/8 IN
xm4 VCC VSS s4b s4 s3 s3b m4 m4b nref gt_prescaler_latch rl=2000 rc=1080 ws=2.4u wh=2.4u cw=2f nc=2
xs4 VCC VSS m4 m4b s3b s3 s4 s4b nref gt_prescaler_latch rl=2000 rc=1080 ws=2.4u wh=2.4u cw=2f nc=2

* DIVIDE BY 2, f0/16 IN
* Nx = 1 again: with Nx = 2 the smaller f0/32 swing slowed the converter's settling after start-up
xm5 VCC VSS s5b s5 s4 s4b m5 m5b nref gt_prescaler_latch rl=4000 rc=2220 ws=1.2u wh=1.2u cw=2f
xs5 VCC VSS m5 m5b s4b s4 s5 s5b nref gt_prescaler_latch rl=4000 rc=2220 ws=1.2u wh=1.2u cw=2f

* CML TO CMOS
* NMOS pair with a PMOS mirror on VDDD, 4 x a reference of about 38 uA; at f0/32 (1.44 GHz at most)
* the mirror output slews tens of mV/ps into one inverter, and the flop only uses its rising edge
xcv_bias_n VDDD cv_ref VSS rppd w=1u l=70u
xcv_ref cv_ref cv_ref VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xcv_tail cv_e cv_ref VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.7p ad=0.5p ps=5.4u pd=4.5u
xcv_a cv_m s5 cv_e VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.5p ps=5.4u pd=4.5u
xcv_b cv_o s5b cv_e VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.5p ps=5.4u pd=4.5u
xcv_pm cv_m cv_m VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.7p ad=0.5p ps=5.4u pd=4.5u
xcv_po cv_o cv_m VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.7p ad=0.5p ps=5.4u pd=4.5u
cwire_cv_o cv_o VSS 2f
xcv_inv clock_pin cv_o VDDD VSS sg13g2_inv_1
cwire_clock clock_pin VSS 3f

* DIVIDE BY 2, f0/32 IN
xreset_tie reset_high VDDD VSS sg13g2_tiehi
xtoggle divide_q divide_qn clock_pin divide_qn reset_high VDDD VSS sg13g2_dfrbp_1
cwire_qn divide_qn VSS 2f
xout DIVOUT divide_q VDDD VSS sg13g2_buf_2

.ends gt_prescaler
