# The diffusion of the mirror's right end strip cut 0.27 um wide next to the end dummy's gate,
# so the dummy lies on a piece of diffusion of its own.
base = "mirror_pfet_01v8_lvt_w2_l2_r1x2_bab"
findings = ["row mirror has its right end dummy on separate diffusion"]
places = [[17.16, 2.88]]

[[edit]]
erase = "diff"
box = [16.89, 1.5, 17.16, 4.2]
