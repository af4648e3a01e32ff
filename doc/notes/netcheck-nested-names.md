# Net check that matched no net

The first form of tools/netcheck.tcl took the pairs x<instance>.<net> from
the decks with one regular expression, matched without overlap. In
v(xdut.xbgm.pg) it took xdut.xbgm as the pair, so bias_gm's pg was never
checked, and the check printed that no bench named a net inside any cell.
The helpers who drew the cells found it by renaming a net in a copy of an
extracted netlist, which passed.

Fix: each dotted name is taken whole and its last two parts are the
instance and the net. The command benches' scripts are not read, since
they name nets that they add to their own copies of the netlist (the
follower's vpass_loop), and vpass itself is named by the fixture's start
points. tests/netcheck.test holds a case with both nets present, one with
a net renamed by extraction, and one with the name only in a comment.
