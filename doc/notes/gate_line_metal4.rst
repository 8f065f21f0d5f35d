=================================================
Gate lines on metal4 that still carry 74 to 88 fF
=================================================

With the cell redrawn and the gate lines moved to metal4, the first array
that passed DRC and LVS carried 88 fF of wiring on g_row, 87 fF on g_col and
74 fF on g_grp (``signoff extract`` of the drawn array, read by
``mactools.extracted``), against a target of 60 fF.

Cause: the metal1 lines of the first cut lost most of their load where the
column tracks crossed them, but metal4 trades that for coupling along the
line. Magic's sidewall model for metal4 falls only as 1/(d + 0.57 um), so
three lines in one channel, 1.8 um apart, still couple 10 to 15 fF to each
other. The stacks from poly to metal4 cost about 0.3 fF each, 40 to a line,
and the 5 V gates' end caps and runners another 14 fF. Extractions with
parts of the channel removed gave 35 fF for a line and its strap alone and
55 fF with the stacks. Moving the outer lines 0.3 um nearer or farther
changed the total by under 2 fF.

A first top-plate contact, the generator's 3.1 um square, added 5 to 8 fF on
each outer line, because its metal4 lay 0.8 um from them; one contact of
0.4 um by 0.6 um near the unit's upper edge removed it.

Not fixed within the cell pitch. The mac bench on the extracted array with
these lines read 26.88 pJ per result at tt against 25 pJ (``make extract``).
Bringing the three lines to 60 fF would save about 1.2 pJ at 17 fJ per fF
and frame, so the lines alone cannot close the gap.
