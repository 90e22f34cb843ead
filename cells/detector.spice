* detector: pump-output (VP) voltage detector of hoard-ember, IHP SG13G2 (sg13_lv MOS, cap_cmim)
*
* EN (active high) rises when VP passes Vdet (~0.64 V at tt 27 C) and falls again when VP drops to
* the release voltage (~0.44 V at tt 27 C, >= 0.16 V below Vdet at every corner and temperature).
* Everything is supplied from VP.
*
* Core ([PT] section III-D principle, eq. 3): a cut-off PMOS (VGS = 0, MC) sets a leakage current
* I_cut that flows down a stack of diode-connected PMOS. Each diode drops n*Vt*ln(S_MC / S_diode);
* every core device is the same kind (lv PMOS, body tied to its own source, 1 um per finger), so
* the thresholds cancel: Vdet moves a few mV with process and is PTAT (about -0.05 V at 0 C and
* +0.1 V at 70 C). Node X (the core's half-swing node) follows VP while the stack is off and stops at
* the stack voltage past the knee, so VP - X opens up.
* First buffer (comparator): MB (gate X) against ML, a VGS = 0 PMOS load that starves the stage
* (R6): Y stays at VSS until VP - X reaches n*Vt*ln(S_ML/S_MB) ~ 0.07 V, then Y goes to VP.
* Hysteresis: Y drives MF, which shorts the bottom (longest) diode D4: X drops by ~0.19 V, MB turns
* hard on (regenerative from Y ~ 0.2 V, before INV2 conducts much, so VP never stalls on a buffer's
* crowbar current) and the release voltage is one diode lower. Below release Y, Z and EN rest at
* rails; X only drives the starved MB.
* The kit's MOS subcircuits compute junction areas and perimeters from w and ng (left so here).
* Narrow devices (W < 1 um per finger) are kept out of the core: an earlier cut with 0.15 um diodes
* moved Vdet by 0.45 V with process. Wire and n-well loads are estimated capacitors until drawn.
*
.subckt detector VP EN VSS
* --- core ---
* MC: cut-off current source, 16 fingers of 1u/0.5u: I_cut ~ 66 pA tt 27 C, ~2.4 pA ss 0 C, ~2.7 nA
* ff 70 C. Large enough for X to track VP ramps of ~40 V/s at ss 0 C through its ~25 fF; small
* enough for the 5 nA budget at ff_hot (the stack is still below its knee at 0.4 V). L = 0.5 um, not
* longer: a long cut-off device leaks gate-to-drain current comparable to its channel current at 0 C.
xmc X VP VP VP sg13_lv_pmos w=16u l=0.5u ng=16
* D1-D3: 1u/2.2u diodes (ratio ~70 to MC), ~0.14 V each at tt 27 C; their length trims Vdet.
xd1 X n1 n1 X sg13_lv_pmos w=1u l=2.2u
xd2 n1 n2 n2 n1 sg13_lv_pmos w=1u l=2.2u
xd3 n2 n3 n3 n2 sg13_lv_pmos w=1u l=2.2u
* D4: 1u/28u, the weakest diode (~0.19 V): the hysteresis, shorted by MF once Y is high.
xd4 n3 VSS VSS n3 sg13_lv_pmos w=1u l=28u
* CX: 15 fF MIM (3.2u x 3.2u) from X to VSS: a fast VP step then shows up mostly as MB overdrive
* (EN delay 0.83 ms at ss 0 C for a step from Vdet - 50 mV to Vdet + 50 mV), while X tracks ramps of
* ~40 V/s at ss 0 C (the pump's VP rises at ~10-20 V/s there). 30 fF halved that ramp margin (early
* fire at 0.43 V on a 50 V/s ramp at ss 0 C) for 0.6 ms of delay.
xcx X VSS cap_cmim w=3.2u l=3.2u
* MF, MF2: hysteresis switch, two stacked minimum NMOS (0.15u/0.13u) gated by Y: the stack keeps
* their off-leak at VDS ~ 0.19 V (~0.3 pA tt) far below I_cut at every corner, fs at 0 C included
* (a single 0.15u/0.13u device lowered Vdet there by 20 mV and cut the hysteresis to 0.146 V); on at
* Y = VP they short D4 hard.
xmf n3 Y nf VSS sg13_lv_nmos w=0.15u l=0.13u
xmf2 nf Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* --- first buffer (starved comparator) ---
* MB: 1u/0.5u PMOS, gate X. ML: 8 fingers of 1u/0.5u PMOS at VGS = 0 (gate = source = body = Y),
* the starving load: the stage never draws more than ML's leak (~33 pA tt) before the trip; the same
* unit (1u/0.5u) in both keeps the trip ratio (ln 8) across process.
xmb Y X VP VP sg13_lv_pmos w=1u l=0.5u
xml VSS Y Y Y sg13_lv_pmos w=8u l=0.5u ng=8
* --- buffers ---
* INV2: Y in (rail to rail once regenerated), Z out. NMOS 0.3u/0.13u (short L: least off-leak per um
* at VDS = VP, reverse short-channel effect); PMOS 0.3u/0.5u holds Z high against that leak down to
* VP ~ 0.1 V, so EN starts low on a rising VP.
xp2 Z Y VP VP sg13_lv_pmos w=0.3u l=0.5u
xn2 Z Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* INV3: drives EN (pulse-gen enable, ~60 fF). NMOS 0.3u/0.5u keeps EN low at tiny VP (stronger than
* the PMOS at VGS = 0); PMOS 0.3u/0.5u charges 60 fF in < 1 us at tt, leaks ~1 pA tt / 50 pA ff 70 C.
xp3 EN Z VP VP sg13_lv_pmos w=0.3u l=0.5u
xn3 EN Z VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* --- estimated wire and n-well loads (until drawn) ---
cn1 n1 VSS 2f
cn2 n2 VSS 2f
cn3 n3 VSS 2f
cy Y VSS 4f
cz Z VSS 1f
* nf, the shared diffusion of MF/MF2 (~0.05 fF of junction), carries 1 fF: runs aborted now and then
* at the regenerative edge (NaN traced to the PSP gate-current model); with this load and the detect
* bench's 3 us step cap none of 50 runs did
cnf nf VSS 1f
.ends detector
