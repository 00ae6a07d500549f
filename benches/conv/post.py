import sys

from fesmixcells import measure, post

sys.exit(post.main("conv", lambda folder, f_rf, f_lo: measure.conversion(folder / "conv.txt", f_rf, f_lo),
                   ("F_RF", "F_LO")))
