; an assertion cut off in the middle
(declare-const a Int)
(assert (and (<= 0 a) (< a
