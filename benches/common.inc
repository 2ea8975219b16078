* Tuning pin settings

* Both pins sit at the middle of their range (VDD/2 at tt), where each line runs 30 uA of reference current.
.param tune_s=0.9 tune_f=0.9
