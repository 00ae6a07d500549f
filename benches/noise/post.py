import sys

from fesmixcells import measure, post

sys.exit(post.main("noise", lambda folder: measure.noise(folder / "noise.raw")))
