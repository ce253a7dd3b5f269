* deck that includes a file which does not exist
.include not_there.lib
r1 a 0 1k
.end
