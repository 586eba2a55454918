# The size sweep of every primitive: data, one dict a cell.
# diffpair_cc spans the OTA input pairs (wide, long) and the comparator
# preamp (short); rows = 2 where one row would be long and thin.
# mirror_cas spans 1:1 to 1:4 at 5 uA a finger (IREF 10 uA); the mirror
# fingers are long (strong inversion), so the reference cascode keeps its
# saturation margin (docs/datasheets/mirror_cas.md, first sizes).
# dac_unit: the DAC1 unit (17.14 uA, sized for sigma <= 0.1 %) and two
# DAC2-5 units (1/2 and 1/4 of it) at the same source current density.
# res_array: 1/5 um units in series and in parallel, 2/20 um ladder units.
# cap_array: a matched pair (AB), a plain 3 x 3 array of 10 um units, and the
# 5-bit trim bank: bits 0-4 of 1, 2, 4, 8, 16 units and a fixed part F of 45
# (LSB 1/76 = 1.3 % of the total; range 76/45 = 1.69).
namespace eval fl {
    variable sweep [list \
        [list diffpair_cc {type nmos w 2 l 0.5 nf 4 rows 1}] \
        [list diffpair_cc {type nmos w 4 l 1 nf 8 rows 2}] \
        [list diffpair_cc {type nmos w 8 l 2 nf 8 rows 2}] \
        [list diffpair_cc {type pmos w 2 l 0.5 nf 4 rows 1}] \
        [list diffpair_cc {type pmos w 4 l 1 nf 8 rows 2}] \
        [list diffpair_cc {type pmos w 8 l 2 nf 8 rows 2}] \
        [list mirror_cas {type nmos w 1 l 4 wc 2 lc 1 ratio 1}] \
        [list mirror_cas {type nmos w 1 l 4 wc 2 lc 1 ratio 2}] \
        [list mirror_cas {type nmos w 1 l 4 wc 2 lc 1 ratio 4}] \
        [list mirror_cas {type pmos w 2 l 2 wc 4 lc 1 ratio 1}] \
        [list mirror_cas {type pmos w 2 l 2 wc 4 lc 1 ratio 2}] \
        [list mirror_cas {type pmos w 2 l 2 wc 4 lc 1 ratio 4}] \
        [list dac_unit {iu 17.14 w 4 l 15 srows 2 wc 4 lc 1 nfc 16 ws 4 ls 0.13 nfs 2}] \
        [list dac_unit {iu 8.57 w 2 l 5 srows 2 wc 4 lc 1 nfc 8 ws 2 ls 0.13 nfs 2}] \
        [list dac_unit {iu 4.29 w 2 l 5 srows 1 wc 4 lc 1 nfc 4 ws 2 ls 0.13 nfs 2}] \
        [list res_array {w 1 l 5 units 4 join series}] \
        [list res_array {w 1 l 5 units 4 join parallel}] \
        [list res_array {w 2 l 20 units 8 join series}] \
        [list cap_array {u 5 map {AB}}] \
        [list cap_array {u 10 map {AAA AAA AAA}}] \
        [list cap_array {u 5 tag bank5 map {44444444 44444444 33333333 2222110F
            FFFFFFFF FFFFFFFF FFFFFFFF FFFFFFFF FFFFFFFF ----FFFF}}] \
    ]
}
