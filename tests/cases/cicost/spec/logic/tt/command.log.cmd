cd /work/huadq && bash -e -o pipefail -c 'bash bench/logic.sh'
