.. ---------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
Cuyama-Split design failures
===========================

Each entry is a failure met while designing, its cause and the fix. Entries are
kept when the fix lands, so the same slip is not made twice.

