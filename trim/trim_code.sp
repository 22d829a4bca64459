* Elmtap bridge trim code, read by the benches (.include $ROOT/trim/trim_code.sp). Set by hand.
* Picked at tt on the extracted array with `make trim-sweep` (the weights bench: the array and its
* trim switches at codes 0, 15 and this code, no mismatch), 2026-12-25: carry error P / N
* -0.835 / -0.836 LSB at code 0, -0.005 / -0.006 at code 8, +0.947 / +0.972 at code 15; the code
* each side needs 8.04 / 8.05. The trim procedure (`make trim`, not built yet; listed in
* signoff/pending) will replace this file with the code it finds, written by its generator.
.param trim_code=8
