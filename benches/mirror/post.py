import sys

from fesmixcells import measure, mixer, post, sizes


def banks():
    """The deck's vectors by bank, each output with its fingers over the reference's."""
    table = sizes.read()
    found = []
    for reference, bank in (("nfet_reference", mixer.mirror_nfet_sizes(table)),
                            ("pfet_reference", mixer.mirror_pfet_sizes(table))):
        fingers = bank.reference[2]
        found.append((reference, {net.lower(): count / fingers for _, net, count in bank.outputs}))
    return found


sys.exit(post.main("mirror", lambda folder: measure.mirror(folder / "mirror.txt", banks())))
