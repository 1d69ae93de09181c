; a constant of a sort that the solver step cannot read back
(declare-const a Int)
(declare-const r Real)
(assert (and (<= 0 a 2) (< r 1.5)))
(check-sat)
; end of opril model
