# Specification with one row and no vce_drive row, for tests/vcepeaks.test
[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 15.0
unit = "dB"
