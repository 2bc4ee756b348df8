Trim preset off by the detector's setup
=======================================

The loop bench first placed the trim preset where ref_dly met fb_div with zero e_k at the mux,
from the delay line's slope and the divider's fb to fb_div delay. The settling run then moved
trim by some 115 codes, because gc_bbpd flips with fb_div about 12 ps ahead of ref_dly, not at
equal times. The preset is now found by a bisection of fb_div's arrival at one trim code in the
reference path with the transistor detector (12 steps, about 15 s at tt), so it holds the
detector's own setup.
