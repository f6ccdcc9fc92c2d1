cd /tmp/ci.5XdN/main && bash -e -o pipefail -c 'python3 benches/flow.py'
