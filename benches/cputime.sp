* run time, read by scripts/cputime.py; include it last
.control
rusage totalcputime
.endc
