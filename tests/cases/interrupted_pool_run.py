import signal, sys, time
from crossring_tvfit.pool import Job, Pool

# a suite run under nohup hands its ignored SIGHUP down, and the pool keeps an ignored signal ignored
signal.signal(signal.SIGHUP, signal.SIG_DFL)

workers, deck, extract = int(sys.argv[1]), sys.argv[2], {"out.raw": {"crossings": [["v(a)", 0.5]], "stop": 3e-9}}
jobs = [Job(name, deck, extract) for name in sys.argv[3:]]
print("ready", flush=True)
try:
    Pool(workers=workers, quiet=True).run(jobs)
except KeyboardInterrupt as stop:
    print(time.monotonic(), getattr(stop, "signal", signal.SIGINT).name, flush=True)
