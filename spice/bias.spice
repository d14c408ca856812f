* bias
.subckt bias ibias vcmi iota icmfb idac vdd vss

* mirror ibias from vdd
* The 22 kOhm drop from the mirror gate to the pin biases every PMOS cascode,
* which leaves about 0.2 V across each mirror device with no extra branch.
* LVT devices are used because pfet_01v8 needs about 1.2 V of VSG here.
xpref ref_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 uA per square, L = 4 for matching
xprefc pgate ibias ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short L keeps VSG below the mirror's
xrref pgate ibias vss sky130_fd_pr__res_high_po w=0.69 l=45.6 $ 22 kOhm, 0.22 V at 10 uA

* source icmfb, 2 uA
xpcmfb cmfb_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/5 of the reference
xpcmfbc icmfb ibias cmfb_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode at the same density

* source idac from a replica of the input pair
* The replica pair carries the input pair's current density, and its gates sit
* dV apart near vcmi, so idac = gm x dV. The trim step at the OTA input, a share
* of idac over gm1, is then a fixed fraction of dV and holds over temperature.
* At L = 1 um the replica's threshold mismatch moved idac by 21% (sigma), so it
* keeps the pair's current per square at L = 4 um.
xgmtail gm_tail iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 2/15 of the OTA tail on its gate, 32 uA
xgma gm_a reference gm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ the pair's current per square, bulk at vdd as in the pair
xgmb gm_b gm_step gm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ same as xgma, gate dV higher

* subtract the two replica currents
xnsubref gm_b gm_b vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 13.5 uA, large because its error counts 5 times in idac
xnsub gm_a gm_b vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ same as xnsubref
xndiff gm_a gm_a vss vss sky130_fd_pr__nfet_01v8 w=21 l=16 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 2/9 of xnsubref, so both replica drains sit alike

* turn the difference around into idac
xndac dac_cas gm_a vss vss sky130_fd_pr__nfet_01v8 w=21 l=16 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ same as xndiff
xndacc dac_gate ncascode dac_cas vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps vdd off the mirror
xpdiode diode_mid dac_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1 uA per square, so ibias suits its cascode
xpdiodec dac_gate ibias diode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode at the reference's density
xpdac dac_mid dac_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xpdiode
xpdacc idac ibias dac_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xpdiodec

* feed the NMOS reference
* The 44 kOhm drop biases the NMOS cascodes in the same way.
xpnfeed nfeed_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1/2 of the reference
xpnfeedc ncascode ibias nfeed_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode at the same density
xrnref1 ncascode nref_tap vss sky130_fd_pr__res_high_po w=0.69 l=45.6 $ two 22 kOhm units, 0.22 V at 5 uA
xrnref2 nref_tap ngate vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xnrefc ngate ncascode nref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short L keeps VGS below the mirror's
xnref nref_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA per square, L = 4 for matching

* sink iota, 10 uA
xniotac iota ncascode iota_mid vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the reference cascode
xniota iota_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the reference

* set the vcmi level
* Near 8 uA per square the VGS of nfet_01v8 hardly moves with temperature
* (0.79 to 0.84 V over the corners), and a ratio of like resistors divides it
* down. Resistor spread then drops out, where ibias times one res_high_po
* would move vcmi by about 17% over the corners.
xpztc ztc_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA, the same as the reference
xpztcc ztc ibias ztc_mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode at the same density
xnztc ztc ztc vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5.4 uA at the zero-TC density, long L
xrdiv1 ztc tap1 vss sky130_fd_pr__res_high_po w=0.69 l=45.6 $ divider of eight 22 kOhm units, 4.6 uA
xrdiv2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xrdiv3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xrdiv4a tap3 step1 vss sky130_fd_pr__res_high_po w=0.69 l=7.6 $ one unit as six like segments
xrdiv4b step1 step2 vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xrdiv4c step2 step3 vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xrdiv4d step3 step4 vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xrdiv4e step4 gm_step vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xrdiv4f gm_step reference vss sky130_fd_pr__res_high_po w=0.69 l=7.6 $ dV of the replica, 16.5 mV
xrdiv5 reference tap5 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xrdiv6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xrdiv7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xrdiv8 tap7 vss vss sky130_fd_pr__res_high_po w=0.69 l=45.6

* bias the follower gate
* The replica current also flows into the divider tap and lifts it by about
* 44 mV, which is part of the 0.45 V level.
xpreplica replica_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/10 of the reference
xpreplicac follow ibias replica_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the same density
xnreplica follow follow reference vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/20 of the follower, same density
* Hold the follower gate with 0.5 pF. Without it the follower's gate-source
* capacitance kicks this 90 kOhm node at every dump, and vcmi recovers with a
* 25 ns tail. A larger capacitor slows start-up, because 1 uA charges it.
xcfollow follow vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF

* buffer vcmi with a flipped voltage follower
* The shunt gate is tied through 10 kOhm to a replica of the shunt at its
* loaded current, which sets a loop gain near 6. A capacitor there in place
* of the resistor slews at 20 uA and rings after every dump.
xpfollow follow_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 uA, slews the shunt gate
xpfollowc shunt ibias follow_mid vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode at the same density
xnfollow shunt follow vcmi vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, saturated at 0.25 V VDS
xnshunt vcmi shunt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 38 uA at about 0.7 V VGS

* bias the shunt gate
xpshuntref shuntref_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xpshuntrefc shuntref ibias shuntref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode at the same density
xnshuntref shuntref shuntref vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ shunt scaled by 5/38 (20 uA plus 18 uA of load)
xrshunt shunt shuntref vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kOhm

* decouple vcmi
xcvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, a 0.9 pC dump moves vcmi about 0.15 V
.ends bias
