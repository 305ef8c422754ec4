[[rule]]
name = "LU.a"
kind = "max"
value = 20
section = "7.2.2 Latch-up Guidelines"
