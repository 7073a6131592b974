"""An interactive ngspice run driven over a pipe, so one circuit and its mismatch draw serve several analyses."""

import subprocess

from waveform import MeasurementError

ERROR_MARKS = ("Error", "ERROR", "error:", "Fatal", "doAnalyses", "Timestep too small", "singular matrix")


class Session:
    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        # A deck with a parameter error makes ngspice ask on stdin whether to run anyway. The
        # leading "n" answers no, so it exits; a sound deck reads it as an unknown command.
        self.process.stdin.write("n\n")
        self.command("echo started")

    def command(self, text):
        """Send commands and return what ngspice printed for them; any error line fails."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise MeasurementError(f"ngspice stopped during: {text.splitlines()[0]}")
        self.log.flush()
        errors = [line.strip() for line in lines if any(mark in line for mark in ERROR_MARKS)]
        if errors:
            raise MeasurementError(f"ngspice reported: {errors[0]}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()
