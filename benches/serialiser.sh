#!/bin/bash
set -euo pipefail
python3 benches/serialiser.py
