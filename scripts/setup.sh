#!/bin/sh
# Install what the Pitra tests need

set -eu

# Install the Python test packages from the distribution
if ! /usr/bin/python3 -c "import pytest" 2>/dev/null; then
    echo "setup: installing python3-pytest"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq python3-pytest >/dev/null
fi

# Install numpy and matplotlib, which the SNDR bench and the datasheet scripts use
if ! /usr/bin/python3 -c "import numpy, matplotlib" 2>/dev/null; then
    echo "setup: installing python3-numpy and python3-matplotlib"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq python3-numpy python3-matplotlib >/dev/null
fi

# KLayout's Python module, which the wide-line spacing check of the layout uses, comes with KLayout
if ! /usr/bin/python3 -c "import klayout.db" 2>/dev/null; then
    echo "setup: installing klayout"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq klayout >/dev/null
fi

# Check the tools that the machine provides
for tool in ngspice iverilog vvp signoff make magic; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is missing" >&2
        exit 1
    fi
done
echo "setup: tools present"
