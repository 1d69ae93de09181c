; forty orders that all cost the same
(set-info :opril-enumerate "a b")
(declare-const a Int)
(declare-const b Int)
(assert (and (<= 0 a) (< a 8) (<= 0 b) (< b 5)))
(check-sat)
; end of opril model
