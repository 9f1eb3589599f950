# pfd_mc: a nodeset moved the PFD zero by 0.11 ps at ss

The pfd_mc bench now starts its band and gate decks from a nodeset of the nominal operating point. The first form of that change gave the PFD zero run the nominal gate deck's point as well. At tt every figure stayed within 0.009 ps, but at ss the PFD zero read -0.442 ps against -0.330 ps before, and the row's worst static offset fell from 1.753 to 1.641 ps (`signoff sim ... pfd_mc --corner ss`, schematic, run of 2026-12-24).

The cause is the shunt, not the nodeset. At ss the PFD zero deck's own search fails under the 10 Gohm shunt and `run_pfd_deck` runs it again under 1 Gohm, so the zero had always been measured under 1 Gohm there. Newton from the nodeset finds the point under 10 Gohm at once, and the two shunts give zeros 0.11 ps apart at ss. The PFD deck's comment had put the shunt's effect at 0.014 ps, from the current out of vctrl alone, but the shunt sits on every node.

The PFD zero now keeps its own search, and the run after the fix read -0.3299 ps again. The seeds' gate decks keep the nodeset, because they found their points under 10 Gohm before and do so now, so their skews moved by 0.001 ps at most. A nodeset taken across PFD decks at different bands is not safe either. At band 30 the deck's own search put the pump's internal switch nodes (`xcp.upi`, `xcp.dni`) at the other rail from the band 9 point, so the pfd bench's PFD decks keep their own searches.

Whether the 1 Gohm or the 10 Gohm zero is the better reading at ss is open. The pfd bench's PFD decks fall back in the same way, so its zeros at ss are also 1 Gohm readings.
