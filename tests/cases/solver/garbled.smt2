; an assertion cut off in the middle of a model that still ends with its marker
(declare-const a Int)
(assert (and (<= 0 a) (< a
; end of opril model
