cd /work/huadq && bash -e -o pipefail -c 'python3 bench/link.py lane'
