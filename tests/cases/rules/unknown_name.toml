[[rule]]
name = "Cnt.zz"
kind = "min"
value = 0.2
section = "5.14 Cont"
