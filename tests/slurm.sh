#!/usr/bin/env bash
# One-node Slurm for the release tests: start writes its configuration under FOLDER, stop ends its daemons
set -euo pipefail
action=${1:?start or stop}
folder=$(realpath -m "${2:-build/slurm}")
host=$(hostname)

stop() {
  for name in slurmd slurmctld; do
    if [ -f "$folder/$name.pid" ]; then
      kill "$(cat "$folder/$name.pid")" 2>/dev/null || true
      rm -f "$folder/$name.pid"
    fi
  done
  if [ -f "$folder/munged.pid" ]; then
    kill "$(cat "$folder/munged.pid")" 2>/dev/null || true
    rm -f "$folder/munged.pid"
  fi
}

if [ "$action" = stop ]; then
  stop
  exit 0
fi

# munge keeps its socket where Slurm's plugin looks for it
mkdir -p "$folder"/{state,spool,log} /run/munge /var/log/munge /var/lib/munge
chown -R munge:munge /run/munge /var/log/munge /var/lib/munge /etc/munge
[ -s /etc/munge/munge.key ] || runuser -u munge -- mungekey --create
if ! munge -n >/dev/null 2>&1; then
  runuser -u munge -- munged --pid-file=/var/lib/munge/ivshift.pid
  cp /var/lib/munge/ivshift.pid "$folder/munged.pid"
fi

# two CPUs on this host, no accounting
cat > "$folder/slurm.conf" <<EOF
ClusterName=ivshift
SlurmctldHost=$host
SlurmUser=root
SlurmdUser=root
AuthType=auth/munge
StateSaveLocation=$folder/state
SlurmdSpoolDir=$folder/spool
SlurmctldPidFile=$folder/slurmctld.pid
SlurmdPidFile=$folder/slurmd.pid
SlurmctldLogFile=$folder/log/slurmctld.log
SlurmdLogFile=$folder/log/slurmd.log
SlurmctldPort=16817
SlurmdPort=16818
ProctrackType=proctrack/linuxproc
TaskPlugin=task/none
SelectType=select/cons_tres
SelectTypeParameters=CR_Core_Memory
ReturnToService=2
MpiDefault=none
SchedulerType=sched/backfill
JobCompType=jobcomp/none
AccountingStorageType=accounting_storage/none
MinJobAge=600
NodeName=$host CPUs=2 RealMemory=12000 State=UNKNOWN
PartitionName=ivshift Nodes=ALL Default=YES MaxTime=INFINITE State=UP
EOF
export SLURM_CONF=$folder/slurm.conf
slurmctld -f "$SLURM_CONF"
slurmd -f "$SLURM_CONF"

# the node is up once sinfo shows it idle
for _ in $(seq 60); do
  if sinfo -h -o %t 2>/dev/null | grep -q idle; then
    echo "slurm: one node ($host, 2 CPUs) up, SLURM_CONF=$SLURM_CONF"
    exit 0
  fi
  sleep 1
done
echo "slurm: the node did not come up; see $folder/log" >&2
stop
exit 1
