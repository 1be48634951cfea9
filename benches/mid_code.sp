* Mid code 8 through 1k from the rails
RTRIM0 0 trim0 1k
RTRIM1 0 trim1 1k
RTRIM2 0 trim2 1k
RTRIM3 vddb trim3 1k
