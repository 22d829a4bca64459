* Elmtap bridge trim code, read by the benches (.include $ROOT/trim/trim_code.sp). Set by hand.
* Picked at tt on the extracted array with `make trim-sweep` (the weights bench: the array and its
* trim switches at codes 0, 15 and this code, no mismatch), 2026-12-25, with the LSB nodes held at
* vref/2 until the moves: carry error P / N -0.826 / -0.827 LSB at code 0, +0.004 / +0.002 at
* code 8, +0.660 / +0.659 at code 15 (cdac_carry at tt gives the same to 1e-4); the code each side
* needs 7.97 / 7.98. The trim procedure (`make trim`, not built yet; listed in
* signoff/pending) will replace this file with the code it finds, written by its generator.
.param trim_code=8
