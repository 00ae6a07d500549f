import sys

from fesmixcells import measure, post

sys.exit(post.main("twotone", lambda folder, *tones: measure.twotone(folder / "twotone.txt",
                                                                    folder / "twotone_low.txt", *tones),
                   ("F_RF", "F_RF2", "F_LO", "R_REF")))
