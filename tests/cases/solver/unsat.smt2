; two fingers in one column
(declare-const a Int)
(declare-const b Int)
(assert (and (<= 0 a) (< a 1) (<= 0 b) (< b 1) (distinct a b)))
(check-sat)
; end of opril model
