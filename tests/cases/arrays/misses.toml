# Virtual arrays whose flatness case is too noisy to recover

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
# Near seven times the committed random term, which the corrections cannot hold to 0.1 pp
random_at_7_pct = 20.0
synthetic = ["det", "sys", "rand"]
seed = 43
