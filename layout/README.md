# Rectifier layout

The layout generator `ottsize/layout.py` draws the block `rectifier` and its subcells `rect_cmp` and `rect_bias` from `design/rectifier.sizes.toml`. Every device comes from the kit's Magic generators (`magic::gencell sg13g2::sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`). The generator places them, wires them in Python and writes one Magic Tcl script, which Magic runs in batch.

## Floorplan

The switch block sits on top. Each coil terminal has a column with its PMOS switch above its NMOS switch. The NMOS sources share the vss strap at the bottom, the PMOS sources share the vrec strap at the top, and between the two switches of a column lie their drain straps: the NMOS switch's strap directly above it and the PMOS switch's strap above that, which together form the coil terminal. Each switch sits in the kit's guard ring, a p+ ring for an NMOS switch and an n+ ring in its n-well for a PMOS switch, and the ring's source side lies under the source strap, where it is tied.

The cross-coupled PMOS gates meet in the gap between the columns. XMP2's gate drops onto the ac1 strap on metal2, and XMP1's crosses over it on metal4 to the ac2 strap. Each NMOS gate leaves its switch on the outer side on metal2, next to a metal3 line that carries its coil terminal down to the comparator.

Below the switch block, one row holds XMH1, XC1, XB, XC2 and XMH2, and a channel of metal4 tracks between that row and the switch block joins them.

| Cell | Rows, bottom to top | Beside the rows |
|---|---|---|
| rect_cmp | pair row: XMN17, XMN16, dummy, XMN1 and XMN2 (A B B B B A with the present sizes), dummy; NMOS row: XMN6, XMN7, XMN9, XMN8, XMN3, XMN4, XMN5, XMN10, XMN11, XMN13, XMN14, XMN15, XMN12; PMOS row: XMP1 to XMP8 | |
| rect_bias | NMOS: XMN1, XMN2, XMS1, XMS2; PMOS: XMP1, XMP2, the start-up stack | the rppd bars |

Each row of a subcell lies in one tap ring, the PMOS row in one n-well, and channels of metal4 tracks lie below, between and above the rows. The NMOS rows have their sources on the lower side and the PMOS row on the upper side, so the drains and gates of a row meet the sources of the row above, or the drains and gates of the PMOS row, in the channel between them. XMN7 is drawn with in on its drain side, which keeps ax in the channel above the pair row beside XMN9's source. The two upper rows of rect_cmp are right-aligned, so that XMN8 lies between the pair below it and the first inverter above it.

The tracks of each channel lie in a fixed order, one pitch apart.

| Cell | Channel | Tracks, bottom to top |
|---|---|---|
| rect_cmp | below the pair row | vss, in |
| rect_cmp | above the pair row | hx, vss, nr, nh, ax |
| rect_cmp | below the PMOS row | in, gate, d, armb, arm, o2, out, o1, nh, pb |
| rect_cmp | above the PMOS row | vcmp |
| rect_bias | below the NMOS row | vss, ns |
| rect_bias | between the rows | pb, nb, st, vss |
| rect_bias | above the PMOS row | vcmp |
| rectifier | between the row of subcells and the switch block | pb, vcmp, vss, ac1, gn1, ac2, gn2 |

The order keeps the bias line pb and the references nr and nh beside nets that hold still and away from the coil terminals, whose swing would couple into them. Wherever one of them overlaps the track one pitch away, that track carries vss, vcmp, nb, pb, nr or nh. Below the PMOS row of rect_cmp, in takes the lowest track and nh and pb the two highest. There nh runs beside pb, and the o1 track below it begins only past the end of nh, so its nearest neighbour on that side is out, two pitches down. Above the pair row, nr runs beside vss and nh has no track one pitch away along its length. In the channel of the top cell, pb takes the lowest track beside vcmp, and vcmp and vss lie between it and ac1.

A net that lies in two channels is joined by a metal3 riser left of the rows, and the riser of a port continues to the top edge of the cell, where the channel of the top cell takes it. In rect_cmp these are the ports in and vss and the reference nh. XMN17 sits in the pair row with its gate on nh, which keeps the NMOS row as low as its tallest transistor. The generator stops when a channel's list of nets differs from the nets of the pins that reach it.

The diode XMN1 and the input XMN2 are `diode_units` and `input_units` units of the sizes file's `pair`, cut into units of one size. The device with an even number of units is split evenly on both sides of the other, the diode first, so that both share one centroid. Fingers are halved where both counts would otherwise be odd and the halves stay at least 0.3 um wide and on the 5 nm grid. A pair whose counts are still both odd stops the generator. The dummies at both ends have drain, gate, source and body on vss, and LVS drops them. The MOS capacitors XMN16, XMN17 and XMN11 are drawn as transistors with every column on vss. The load XMP2 is mirror_units unit fingers of one kit cell beside XMP1. The start-up stack is one diffusion with one finger for each of its devices. The resistor is `segments` straight rppd bars with `bar 0`, joined head to head on metal1.

## Building

    python3 -m ottsize.layout design/rectifier.sizes.toml build/layout

The generator first draws each kit cell once in a scratch cell (`build/layout/probe/`) and reads its geometry back, then writes `build/layout/rectifier.tcl` and runs it. Magic writes `rectifier.mag`, `rect_cmp.mag`, `rect_bias.mag` and the kit cells with `writeall force`, and `rectifier.gds`. The generator then adds EXTBlock (111/0) over the poly of each rppd cell, since Magic writes rppd without it, and prints the widths that it chose for the switch current, the area and its run time. A build takes about 3 s.

It exits non-zero with the reason when the sizes file is missing or garbled, when a size lies outside the model range or off the 5 nm grid, when Magic or the kit's start-up file is missing, or when a Magic run fails.

## Wiring for the switch current

`layout/rules.toml` holds the current of each switch path (8 mA peak, 3 mA rms) and the current densities of the SG13G2 process specification, section 2.15. The larger of the two currents sets every width.

| Wire | Layer | Width |
|---|---|---|
| source straps (vss, vrec) and drain straps (one for each switch) | metal3 | 4 um at 2 mA/um |
| source and drain columns of a switch | metal3 over the kit's metal1 and metal2 | shared current of an inner column, which serves two fingers |

The generator stops when a column cannot be made wide enough at its pitch. A column with fewer contacts or vias than its current needs is drawn and reported with a warning, so that a sizing fault still reaches simulation.

## Ports

| Port | Label |
|---|---|
| ac1, ac2 | metal3, on the NMOS switch's drain strap |
| vrec | metal3, on the vrec strap |
| vss | metal3, on the vss strap |
| vcmp | metal4, on its track in the channel |

The p substrate is tied only to vss.

## Metal use

| Layer | Use |
|---|---|
| metal1 | the kit's cells, tap rings, gate rows |
| metal2 | gate tabs and switch gate strips, the kit's column vias |
| metal3 | stubs from the devices, straps, risers of the subcell ports and of nets in two channels |
| metal4 | channel tracks, the XMP1 gate crossing |
| metal5 | stubs that come up into a channel from the row below |

## Checks

    signoff run signoff/rectifier.toml --only drc,lvs,pex --out build/signoff/layout -v
    signoff extract signoff/rectifier.toml rectifier

The guard ring gap of the switches is `[switch] ring_gap` in the rules file, and each switch's drain strap is one entry of `straps` in `build_block`.
