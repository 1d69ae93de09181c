; two orders of three fingers reach the least cost
(set-info :opril-enumerate "a b")
(declare-const a Int)
(declare-const b Int)
(declare-const cost Int)
(assert (and (<= 0 a) (< a 3) (<= 0 b) (< b 3) (distinct a b)))
(assert (= cost (+ a b)))
(minimize cost)
(check-sat)
(get-objectives)
; end of opril model
