* DRAWN CORE
* Input pair, sixteen cascode units and the unit-resistor array of the
* compensated load. The cascode units are repeated one by one, so that each
* has its own mismatch draw and none relies on m= on our own subcircuit.
.subckt core gp gn sp sn lp ln outp outn rmid vdd vss vcas vcon vstr

* INPUT PAIR
XPAIR gp gn dp dn sp sn vss input_pair

* CASCODES, P HALF
* Units 1 to 5 switch with the mode. Units 6 to 8 are fixed, their steering
* device held off with its gate at VSS so that every unit loads alike.
XCP1 dp outp vdd vcon vstr vss cascode_unit
XCP2 dp outp vdd vcon vstr vss cascode_unit
XCP3 dp outp vdd vcon vstr vss cascode_unit
XCP4 dp outp vdd vcon vstr vss cascode_unit
XCP5 dp outp vdd vcon vstr vss cascode_unit
XCP6 dp outp vdd vcas vss vss cascode_unit
XCP7 dp outp vdd vcas vss vss cascode_unit
XCP8 dp outp vdd vcas vss vss cascode_unit

* CASCODES, N HALF
XCN1 dn outn vdd vcon vstr vss cascode_unit
XCN2 dn outn vdd vcon vstr vss cascode_unit
XCN3 dn outn vdd vcon vstr vss cascode_unit
XCN4 dn outn vdd vcon vstr vss cascode_unit
XCN5 dn outn vdd vcon vstr vss cascode_unit
XCN6 dn outn vdd vcas vss vss cascode_unit
XCN7 dn outn vdd vcas vss vss cascode_unit
XCN8 dn outn vdd vcas vss vss cascode_unit

* RSER, P LEG
* Ten units in parallel give 6.1 ohm in series with each coil leg.
XRSP1 lp outp vss runit
XRSP2 lp outp vss runit
XRSP3 lp outp vss runit
XRSP4 lp outp vss runit
XRSP5 lp outp vss runit
XRSP6 lp outp vss runit
XRSP7 lp outp vss runit
XRSP8 lp outp vss runit
XRSP9 lp outp vss runit
XRSP10 lp outp vss runit

* RSER, N LEG
XRSN1 ln outn vss runit
XRSN2 ln outn vss runit
XRSN3 ln outn vss runit
XRSN4 ln outn vss runit
XRSN5 ln outn vss runit
XRSN6 ln outn vss runit
XRSN7 ln outn vss runit
XRSN8 ln outn vss runit
XRSN9 ln outn vss runit
XRSN10 ln outn vss runit

* RPAR
* Four units in series make 243 ohm across the tank. The midpoint is
* decoupled to VDD above, which damps the common mode too.
XRPP1 outp rpp vss runit
XRPP2 rpp rmid vss runit
XRPN1 outn rpn vss runit
XRPN2 rpn rmid vss runit

.ends core
