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
* The gate coil resonates the extracted gate capacitance.
XLGP gfp gp gate_coil lcoil=6.7n
XLGN gfn gn gate_coil lcoil=6.7n

* SOURCE STRAPS AND COILS
* Magic extracts no inductance, so each drawn strap is an explicit element
* here, estimated from its length and width, and the lumped coil is reduced
* by it so that the total stays 0.11 nH.
LSTRAPP sp spl 3.6p
RSTRAPP spl sps 0.157
XLSP sps vss source_coil lcoil={0.11n-3.6p}
LSTRAPN sn snl 5.2p
RSTRAPN snl sns 0.159
XLSN sns vss source_coil lcoil={0.11n-5.2p}

* CORE
XCORE gp gn sp sn lp ln outp outn rmid vdd vss vcas vcon vstr core

* LOAD
* The Rser wiring of the drawn array is not extracted. Its estimate sits
* between the coil and the core, where it adds to Rser.
XLOAD vdd lpc lnc load_coil
RWIREP lpc lp 0.39
RWIREN lnc ln 0.38
* Tank MIM is the resonating 1.25 pF less the output's own capacitance, the
* drawn trim's wiring included, so that both ranges have zero phase at
* 2.44 GHz.
XCTANK outp outn cap_cmim w=24.95u l=24.95u
XTRIM outp outn vstr vcon vss tank_trim
* WIRE LOADS
* Estimates of the routes outside the drawn core, from its pins to the coils,
* the tank MIM, the trim and the mixers.
CWOP outp vss 10f
CWON outn vss 10f
CWGP gp vss 5f
CWGN gn vss 5f

* Rpar midpoint to VDD, 5 pF
XCMID1 rmid vdd cap_cmim w=41u l=41u
XCMID2 rmid vdd cap_cmim w=41u l=41u
.ends caustab
