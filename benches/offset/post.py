import sys

from fesmixcells import measure, post

sys.exit(post.main("offset", lambda folder, f_lo: measure.offset(folder / "offset.txt", f_lo), ("F_LO",)))
