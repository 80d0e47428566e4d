#!/bin/sh
# installs what the build, the benches and the plot generators need on a fresh machine
set -eu

missing=""
for package in g++ make rsync; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $missing
fi

python=${PYTHON:-python3}
if ! "$python" -c "import matplotlib" 2>/dev/null; then
    "$python" -m pip install --quiet --disable-pip-version-check -r "$(dirname "$0")/../requirements.txt"
fi
