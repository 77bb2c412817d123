import os
import signal
import sys

settings = os.environ

with open("seen.txt", "w") as seen:
    seen.write(" ".join(sys.argv[1:]) + "\n")
    seen.write(os.getcwd() + "\n")
    seen.write("OPENBLAS_NUM_THREADS=%s\n" % settings.get("OPENBLAS_NUM_THREADS", "unset"))

if "LOOP_MODEL_OUTPUT" in settings:
    with open(settings["LOOP_MODEL_OUTPUT"]) as output:
        sys.stdout.write(output.read())
if "LOOP_MODEL_COMPLAINT" in settings:
    sys.stderr.write(settings["LOOP_MODEL_COMPLAINT"] + "\n")
sys.stdout.flush()

if settings.get("LOOP_MODEL_SIGNAL") == "kill":
    os.kill(os.getpid(), signal.SIGKILL)
sys.exit(int(settings.get("LOOP_MODEL_STATUS", "0")))
