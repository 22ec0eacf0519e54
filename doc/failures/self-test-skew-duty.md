# Skewed detector input short of 45 %

The first complete `make self-test` (revision 8f20b11) fed the duty-cycle detector from the minimum of ph0 and a copy of ph0 delayed by 10.4 ps, which shortens each pulse by 5 % of the 4.8 GHz period. ph0 itself runs at 51.2 % duty in the locked deck, so the detector saw 46.2 % rather than 45 %. The flag still rose and the self-test failed as required, but the case did not show the 45/55 point of the specification. The detector input now rises with ph0 and falls when a copy of ph0 delayed by 45 % of the period rises, so its duty is 45 % whatever the duty of ph0.
