cd /var/tmp/signoff-majxjf67/main && bash -e -o pipefail -c 'python3 benches/logic.py'
