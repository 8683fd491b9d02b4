import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
CASES = os.path.join(ROOT, "tests", "cases")


def load_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)
