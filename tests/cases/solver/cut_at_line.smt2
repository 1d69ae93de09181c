; two_optima.smt2 cut after a whole line: the cost and its end marker are lost
(set-info :opril-enumerate "a b")
(declare-const a Int)
(declare-const b Int)
(declare-const cost Int)
(assert (and (<= 0 a) (< a 3) (<= 0 b) (< b 3) (distinct a b)))
