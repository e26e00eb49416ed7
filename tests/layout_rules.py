"""A kit rule that the kit's KLayout deck does not run, on our drawn GDS: NPC around poly contacts

licon.15 asks NPC (95/20) to enclose every contact on poly by 0.1 um (0.045 um in a core area,
which we never draw, so we hold 0.1 um everywhere). We count the contacts on poly, and as misses
the NPC edges closer than that to one of them and the contacts that NPC does not cover. Any miss,
an unreadable file or a drawing with no contact on poly fails.
"""

import sys

import klayout.db as db

LICON = (66, 44)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NPC = (95, 20)
ENCLOSURE = 0.1


def npc_misses(layout):
    """Contacts on poly, and the NPC enclosure misses among them"""
    top = layout.top_cell()

    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    contacts = flat(LICON).interacting(flat(POLY))
    contacts = contacts.not_interacting(flat(DIFF)).not_interacting(flat(TAP))
    npc = flat(NPC).merged()
    short = npc.enclosing_check(contacts, round(ENCLOSURE / layout.dbu))
    uncovered = contacts.not_inside(npc)
    return contacts.count(), short.count() + uncovered.count()


def main(paths):
    if not paths:
        print("licon.15 not checked: no drawing given")
        return 1
    status = 0
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
            contacts, misses = npc_misses(layout)
        except Exception as error:  # a drawing that can't be read fails the check
            print(f"{path}: licon.15 not checked: {error}")
            status = 1
            continue
        if contacts == 0:
            print(f"{path}: licon.15 not checked: no contact on poly")
            status = 1
            continue
        verdict = "met" if misses == 0 else "MISSED"
        print(f"{path}: licon.15 {verdict}, {misses} misses over {contacts} contacts on poly")
        if misses:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
