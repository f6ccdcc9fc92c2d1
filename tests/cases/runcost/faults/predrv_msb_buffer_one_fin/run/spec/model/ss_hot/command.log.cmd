cd /var/tmp/signoff-ljmb3xu6/main && bash -e -o pipefail -c 'python3 benches/lane.py --model-only'
