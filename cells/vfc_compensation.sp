* vfc_compensation
.subckt vfc_compensation tri vmid ve sw done preset nbias pbias vdd vss

* fast ota, on until the first sw edge after done
* a fifth of the bias unit's W/L: about 2 uA, so gm_eff = 4 I/VDD = 2.4 uS and the crossover is near 13 kHz
XMtail tail gtail vss vss sg13_hv_nmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* tail gate from nbias in the fast mode
XMgn nbias fast gtail vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* fast path off
* 50 nA discharges the tail gate, about 0.7 pF, so the fast current fades over about 4 us and vd ends at its mean
* (see the note on the step at the change to the slow mode)
XMgs gtail slow gsink vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMgi gsink nbias vss vss sg13_hv_nmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* mirror gates to the rails 4 to 10 us after the edge, so that no gate charge decays into vd
XMrp fade slow vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrs fade slow fsink vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMri fsink nbias vss vss sg13_hv_nmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* 0.3 pF, so fade falls 0.17 V/us
XCfade fade vss cap_cmim w=14u l=14u
XMfin faded fade vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfip faded fade vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoffa dtri fade vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoffb dmid fade vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoffc dn faded vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair, tri high pulls vd down
* W*L 32 um2: offset sigma 7 mV*um/sqrt(32) = 1.24 mV each, 1.75 mV for the pair
XMintri dtri tri tail vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMinmid dmid vmid tail vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* pmos loads and mirrors
* the triangle saturates the OTA, so a gain error e between its two output paths moves the balance by e*VDD/8
* W/L 0.2 at L 20u runs them near 0.6 V overdrive, e near 0.2% a pair (sigma 0.5 mV over 80 um2)
XMp1 dtri dtri vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMp2 dmid dmid vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMp3 dn dtri vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMp4 pc dmid vdd vdd sg13_hv_pmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* nmos mirror
* same reasoning, 0.35 V overdrive and sigma 0.8 mV over 80 um2
* at W/L 0.1 the output left saturation under its cascode (see the note on the fast mirrors out of saturation)
XMn1 dn dn vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMn2 nc dn vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* slow ota, always on
* pair and diodes at 1 uA, outputs cut 100:1, so that no node in the path is slower than about 0.5 us
* (see the note on the slow OTA following the triangle's peaks)
XMst tails nbias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* slow input filter, 1 MOhm and 5 pF
* the full-scale triangle reaches the pair at about 20 mV, which keeps the 100:1 mirrors in strong inversion
XRf tri trislow vss rppd w=0.5u l=1872u
XCf trislow vss cap_cmim w=57.7u l=57.7u

* slow input pair, as the fast one
XMsintri dtris trislow tails vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMsinmid dmids vmid tails vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* slow mirrors, all of one unit, 0.4u by 40u
* diodes ten units in parallel (W/L 0.1 at 1 uA), 100:1 outputs ten in series (W/L 0.001 at 10 nA),
* so that every device keeps the fast mirrors' overdrive at 160 um2
XMsp1 dtris dtris vdd vdd sg13_hv_pmos w=4u l=40u ng=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMsp2 dmids dmids vdd vdd sg13_hv_pmos w=4u l=40u ng=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* down path, 1:1 at 1 uA into the NMOS diode
XMsp3 dns dtris vdd vdd sg13_hv_pmos w=4u l=40u ng=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMsn1 dns dns vss vss sg13_hv_nmos w=4u l=40u ng=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* up path output
XMup1 up1 dmids vdd vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup2 up2 dmids up1 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup3 up3 dmids up2 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup4 up4 dmids up3 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup5 up5 dmids up4 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup6 up6 dmids up5 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup7 up7 dmids up6 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup8 up8 dmids up7 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup9 up9 dmids up8 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMup10 pc dmids up9 vdd sg13_hv_pmos w=0.4u l=40u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* down path output
* 41.2u units bring this path within 0.3% of the up path
* at 40u the stack ran 4.5% above a hundredth of the diode, the up path 1.7%
XMdown1 down1 dns vss vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown2 down2 dns down1 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown3 down3 dns down2 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown4 down4 dns down3 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown5 down5 dns down4 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown6 down6 dns down5 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown7 down7 dns down6 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown8 down8 dns down7 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown9 down9 dns down8 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMdown10 nc dns down9 vss sg13_hv_nmos w=0.4u l=41.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire between the stacked units, 5 fF a node as in the shifters
* a node with its junctions alone floats while its stack is off (see the note on VDD's time step)
Cwu1 up1 vss 5f
Cwu2 up2 vss 5f
Cwu3 up3 vss 5f
Cwu4 up4 vss 5f
Cwu5 up5 vss 5f
Cwu6 up6 vss 5f
Cwu7 up7 vss 5f
Cwu8 up8 vss 5f
Cwu9 up9 vss 5f
Cwd1 down1 vss 5f
Cwd2 down2 vss 5f
Cwd3 down3 vss 5f
Cwd4 down4 vss 5f
Cwd5 down5 vss 5f
Cwd6 down6 vss 5f
Cwd7 down7 vss 5f
Cwd8 down8 vss 5f
Cwd9 down9 vss 5f

* output cascodes, shared by both paths
* gm*ro near 100 each: Rout above 5 GOhm, DC gain with gm_eff above 5000
XMpc vd pcas pc vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnc vd ncas nc vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode bias
* each diode runs at a far higher current density than its cascode, which leaves the mirror device below in saturation
XMbn pcas nbias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbpd pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp ncas pbias vdd vdd sg13_hv_pmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMbnd ncas ncas vss vss sg13_hv_nmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* loop capacitor C2
* 20 pF at 1.5 fF/um2
XC2 vd vss cap_cmim w=115.5u l=115.5u

* inverting stage
* square-law PMOS into an NMOS diode: ve falls 0.69 V per volt of vd, from 1.21 to 1.44 V at vd = VMID over the corners,
* which leaves the balance within 0.2 V of VMID and keeps ve under VDD - 0.7 V with vd at ground
XMf ve vd vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd ve ve vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* preset of C2 to VMID while preset is high
* vd balances within 0.2 V of VMID at every corner, so VMID serves as the preset level
XMpre vd preset vmid vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* mode flip-flop, done sampled at each rising sw edge and cleared by the preset
* the edge starts the fade of the fast current below
XMck1n swb sw vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMck1p swb sw vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMck2n swd swb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMck2p swd swb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* master, open while sw is low
XMt1n done swb master vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt1p done swd master vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* masterb = nand(master, presetb), so that the preset clears the flip-flop with sw high throughout
* (see the note on the mode flip-flop left unset by the preset)
* the stacked nmos pair at twice the inverter's width keeps its pull-down strength
XMm1n masterb master mstack vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm1s mstack presetb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm1p masterb master vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm1r masterb presetb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* presetb, a minimum inverter as elsewhere in the flip-flop
XMpbn presetb preset vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpbp presetb preset vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm2n masterf masterb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMm2p masterf masterb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt2n masterf swd master vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2p masterf swb master vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* slave, open while sw is high; slow = nor(slave, preset)
XMt3n masterb swd slave vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3p masterb swb slave vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnor1n slow slave vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnor2n slow preset vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnor1p nor1 slave vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnor2p slow preset nor1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs2n slavef slow vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs2p slavef slow vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt4n slavef swb slave vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4p slavef swd slave vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch node loads
* about 40 fF a node, so that a latch flips over a few ns, not within one time step (see the note on VDD's time step)
* the flip-flop has half a period of sw, 0.5 us at full scale, to settle
XCml1 master vss cap_cmim w=5u l=5u
XCml2 masterb vss cap_cmim w=5u l=5u
XCml3 masterf vss cap_cmim w=5u l=5u
XCsl1 slave vss cap_cmim w=5u l=5u
XCsl2 slow vss cap_cmim w=5u l=5u
XCsl3 slavef vss cap_cmim w=5u l=5u

* fast, the complement
XMfn fast slow vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfp fast slow vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold
* at zero input the loop would drive inv1's threshold outward without end, so a replica of inv1 clamps vd
* where both thresholds still lie inside the op-amp's swing
* limit at VDD/2, 2.4 MOhm in all, 1.5 uA at 3.6 V
XRhu vdd upper vss rppd w=0.5u l=2340u
XRhl upper vss vss rppd w=0.5u l=2340u

* replica of inv1 at an eighth of its width and four times its length, up to 9 uA
* its threshold sits 0.08 to 0.14 V below inv1's, so inv1 stops near 0.53 VDD, inside the op-amp's 0.58 VDD at 3.0 V
XMru2 repu upper vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMru3 repu upper repus vss sg13_hv_nmos w=0.5u l=2.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMru4 repus ve vss vss sg13_hv_nmos w=0.5u l=2.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* upper limit: repu rises past the threshold; it sits a few hundred mV above ground at the operating
* point, where the second stage's NMOS stays off, so the PMOS clamp sees VDD on its gate
XMh2n clampu repu hold_on vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMh2p clampu repu vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* gated by done, as the fast mode's ripple on vd reaches the limit
* done rather than the mode flip-flop, since a stopped oscillator gives no sw edge (see the note on the hold's gating)
XMh2s hold_on done vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMh2f clampu done vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.2 pF slows the second stage, and less stopped the loop bench with a time step too small
* (see the note on time-step failures around the hold)
XCclampu clampu vss cap_cmim w=11.5u l=11.5u
* sinks the fast OTA's 2 uA near the limit, where W/L 0.2 needed vd at 1.94 V at ss_cold
* (see the note on the hold clamp too weak at ss_cold)
XMclampu vss clampu vd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* no lower limit
* below 0.47 VDD the first inverter's threshold flattens out as M4 saturates, 0.06 to 0.13 V inside the swing
* a lower clamp conducted at the balance at ff_cold (see the note on the lower hold)

* wire loads
Cw1 tail vss 5f
Cw20 gtail vss 5f
Cw21 faded vss 5f
Cw22 presetb vss 5f
Cw23 masterb vss 5f
Cw2 dtri vss 5f
Cw3 dmid vss 5f
Cw4 dn vss 5f
Cw5 pc vss 5f
Cw6 nc vss 5f
Cw7 vd vss 20f
Cw8 pcas vss 5f
Cw9 ncas vss 5f
Cw10 ve vss 10f
Cw11 tails vss 5f
Cw12 dtris vss 5f
Cw13 dmids vss 5f
Cw14 dns vss 5f
Cw15 slow vss 5f
Cw16 fast vss 10f
Cw17 upper vss 5f
Cw18 repu vss 5f
Cw19 clampu vss 5f
.ends vfc_compensation
