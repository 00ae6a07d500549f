import os
import subprocess
import sys


def run(script, settings):
    """A bench's post script with only the SIGNOFF_ settings given; a setting of None stays unset."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({key: value for key, value in settings.items() if value is not None})
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
