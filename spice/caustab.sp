* CAUSTAB TOP LEVEL
* Core, coils, bias and the MIM capacitors that are not drawn.
.subckt caustab rfinp rfinn outp outn mode rext vdd vss

* BIAS
XBGM vdd vss rext ig ic bias_gm
XBDIST vdd vss ig ic mode gfp gfn vcas vcon vstr bias_dist

* DC BLOCKS
* Four 41 um squares make 10 pF a side, so that their corner moves the input
* resonance by under 1%.
XCBP1 rfinp gfp cap_cmim w=41u l=41u
XCBP2 rfinp gfp cap_cmim w=41u l=41u
XCBP3 rfinp gfp cap_cmim w=41u l=41u
XCBP4 rfinp gfp cap_cmim w=41u l=41u
XCBN1 rfinn gfn cap_cmim w=41u l=41u
XCBN2 rfinn gfn cap_cmim w=41u l=41u
XCBN3 rfinn gfn cap_cmim w=41u l=41u
XCBN4 rfinn gfn cap_cmim w=41u l=41u

* INPUT COILS
XLGP gfp gp gate_coil
XLGN gfn gn gate_coil
XLSP sp vss source_coil
XLSN sn vss source_coil

* CORE
XCORE gp gn sp sn lp ln outp outn rmid vdd vss vcas vcon vstr core

* LOAD
XLOAD vdd lp ln load_coil
* Tank MIM is the resonating 1.25 pF less the output's own capacitance, so
* that both ranges have zero phase at 2.44 GHz.
XCTANK outp outn cap_cmim w=26.6u l=26.6u
XTRIM outp outn vstr vss tank_trim
* Rpar midpoint to VDD, 5 pF
XCMID1 rmid vdd cap_cmim w=41u l=41u
XCMID2 rmid vdd cap_cmim w=41u l=41u
.ends caustab
