import sys, time
from crossring_tvfit.pool import Job, Pool
deck, extract = sys.argv[1], {"out.raw": {"crossings": [["v(a)", 0.5]], "stop": 3e-9}}
jobs = [Job(name, deck, extract) for name in sys.argv[2:]]
print("ready", flush=True)
try:
    Pool(workers=1, quiet=True).run(jobs)
except KeyboardInterrupt:
    print(time.monotonic(), flush=True)
