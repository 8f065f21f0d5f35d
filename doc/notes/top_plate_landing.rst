=================================
Top-plate landing beside the unit
=================================

The first cell took the top plate down through a metal3 landing 0.3 um to
the right of the bottom plate. KLayout's deck reported capm.2b_a (bottom
plate to other metal3 under 1.2 um) and Magic's full rules capm.11 (MIM to
unrelated metal3 under 1.34 um), met3.3d and met3.6, once for every unit
(``signoff run signoff/mac_array.toml --only drc``). The bottom-plate vias,
placed under the unit, also broke capm.8 (via2 inside the MIM).

Cause: in this kit every metal3 shape that is not the bottom plate must stay
1.2 um from it, and no via2 may sit under the MIM.

Fix: the landing (0.6 um by 0.42 um, for the metal3 minimum area) sits above
the unit, 1.39 um from the plate, on a metal4 strap from the unit's top metal,
and a metal2 riser takes the top plate down to the top bus. The bottom plate
gets a metal3 tab below the unit, where its vias to the group tracks sit.
