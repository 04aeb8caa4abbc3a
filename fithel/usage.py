import resource


def _minutes(who):
    usage = resource.getrusage(who)
    return (usage.ru_utime + usage.ru_stime) / 60


def children_minutes():
    # every child that has been waited for
    return _minutes(resource.RUSAGE_CHILDREN)


def core_minutes():
    # this process and every child that has been waited for
    return _minutes(resource.RUSAGE_SELF) + children_minutes()
