# Design failures

Each design failure met while building OLACOUNT: what failed, its cause and
its fix. The run that showed it is named where there is one.

