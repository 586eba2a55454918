# The size sweep of every primitive: data, one dict a cell.
# diffpair_cc spans the OTA input pairs (wide, long) and the comparator
# preamp (short); rows = 2 where one row would be long and thin.
namespace eval fl {
    variable sweep [list \
        [list diffpair_cc {type nmos w 2 l 0.5 nf 4 rows 1}] \
        [list diffpair_cc {type nmos w 4 l 1 nf 8 rows 2}] \
        [list diffpair_cc {type nmos w 8 l 2 nf 8 rows 2}] \
        [list diffpair_cc {type pmos w 2 l 0.5 nf 4 rows 1}] \
        [list diffpair_cc {type pmos w 4 l 1 nf 8 rows 2}] \
        [list diffpair_cc {type pmos w 8 l 2 nf 8 rows 2}] \
    ]
}
