# Specification whose vce_drive row has text under max, for tests/vcepeaks.test
[[spec]]
name = "vce_drive"
figure = "drive.vce_peak_v"
max = "one and a half"
unit = "V"
