[[rule]]
name = "Cnt.f"
kind = "min"
section = "5.14 Cont"
