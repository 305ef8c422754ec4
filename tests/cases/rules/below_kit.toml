[[rule]]
name = "Cnt.f"
kind = "min"
value = 0.105
section = "5.14 Cont"
