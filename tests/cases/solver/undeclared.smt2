; the enumerated list names a constant that is never declared
(set-info :opril-enumerate "a c")
(declare-const a Int)
(assert (<= 0 a 2))
(minimize a)
; end of opril model
