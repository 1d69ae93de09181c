; seven fingers in six columns, which takes z3 a long search to refute
(declare-const p1 Int)
(declare-const p2 Int)
(declare-const p3 Int)
(declare-const p4 Int)
(declare-const p5 Int)
(declare-const p6 Int)
(declare-const p7 Int)
(assert (and (<= 0 p1 5) (<= 0 p2 5) (<= 0 p3 5) (<= 0 p4 5) (<= 0 p5 5) (<= 0 p6 5) (<= 0 p7 5)))
(assert (distinct p1 p2 p3 p4 p5 p6 p7))
(check-sat)
; end of opril model
