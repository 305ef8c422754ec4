[[rule]]
name = "Cnt.a"
kind = "exact"
value = 0.17
section = "5.14 Cont"
