import atexit
import resource


def report_at_exit(bench):
    """Print the CPU minutes of this bench and of every simulation it waited for, as it exits."""
    def note():
        used = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                   for field in ("ru_utime", "ru_stime"))
        print(f"note: the {bench} bench used {used / 60:.1f} CPU minutes, its simulations included", flush=True)
    atexit.register(note)
