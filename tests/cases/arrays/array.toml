# Virtual arrays of two lengths

[array]
columns = 7
rows = 20
chips = 20
lengths = [7, 59]

[case.paper]
det_pct = 0.6
sys_pct = 0.15
shifts = "process"
synthetic = ["det", "sys"]
seed = 41

[case.stress]
det_pct = 5.0
sys_pct = 0.5
shifts = "planted"
shift_sigma_pct = 15.0
synthetic = ["det", "sys", "shifts"]
seed = 42

[case.flatness]
det_pct = 0.6
sys_pct = 0.15
shifts = "process"
random_at_7_pct = 3.0
lots = 4
synthetic = ["det", "sys", "rand"]
seed = 45
